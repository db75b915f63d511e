# Bank bits that do not add up

## What was seen

With the starved stage, 20 nm inverters and the previous bank (0.545 fF unit, switches of 1 to 32 fins), the model bench printed band_check_error_pct of 0.57% at tt and 0.80% at ff: the band codes ran slower than code 0 plus the periods of their bits. At ff the model's ring table then gave G from 0.143 to 0.335, while dT/dv taken straight from the measured periods of the same bands gave 0.196 to 0.276 (`signoff sim signoff/siatick.toml model --corner ff`, schematic, and the band periods in its run folder).

## Cause

The model fits its ring table at mid-rail on code 0 and the single bits, and at every other voltage on the three target bands. When bits do not add, the mid-rail point sits off the line through its neighbours by the additivity error, about 2 ps at ff, against 16 ps of period change between neighbouring voltages, and the monotone cubic through the table bends dT/dv by up to a third near mid-rail. The bits do not add because a bit's capacitor reaches the node through its switch: a slower edge, with more bits on, sees more of each capacitor. Ring runs with an ideal bias at ff (codes 0, 1, 4, 16, 21, exploration decks in the gain work folder) put code 21 0.58% slow with the 20 nm inverters, 0.30% with 40 nm ones, and 0.10% with the switches doubled.

## Fix

The bank's capacitors are scaled to 0.67 of their previous values, which the band plan allows now that the ring's spread over corners is smaller, and the switches are 1.5 times the binary fins (2, 3, 6, 12, 24, 48). Both shorten R_on C_k. band_check_error_pct is now 0.20% at tt, 0.07% at ss and 0.31% at ff, and the table's G near mid-rail lies within 9% of the measured slopes at ff and 4% at tt and ss. The least and greatest G sit at the ends of the window, where the two agree. The fix belongs in the model as well: fitting mid-rail on the same bands as the other voltages would make the table follow the ring whatever the bank does.
