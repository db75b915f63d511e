# Pump offset from the switch order

With up taken from a NOR and upb from an inverter behind it, the up branch turned its dump switch off one stage before its vctrl switch turned on. The source then charged its own floating drain node, and that charge went into vctrl on top of the pulse. The dn side had the opposite order and lost a little charge at the end of each pulse instead. Both errors favoured up, and the pump put out 0.11 fC net at zero phase error, an offset of -4.4 ps (bench `pfd`, corner tt, schematic).

The outputs are now ordered per side: upb and dn switch first and up and dnb follow one inverter later. At the start of a pulse each branch is connected to vctrl while its dump switch is still conducting, so its drain node never floats. At the end both sides see the same short gap with neither switch conducting, and the small charge that each loses cancels. The offset at tt went from -4.4 ps to +1.1 ps with the kit-cell detector.

The own-device detector keeps this order. upb is an inverter behind a NOR of upq and cut, and dn is the same NOR on dnq. The up side is one stage later at both ends of its pulse, so the widths still match.
