// Bring-up driver of the Siatick control logic, over a caller's register bus
#include "sia_driver.h"

#include <algorithm>
#include <new>

struct sia_device {
  sia_bus bus;
};

namespace {

// registers and fields
constexpr unsigned CTRL = 0;
constexpr unsigned STATUS = 1;
constexpr unsigned BAND = 2;
constexpr unsigned COUNT = 3;

constexpr uint8_t START = 0x01;
constexpr uint8_t MANUAL = 0x02;
constexpr uint8_t RELOCK = 0x04;
constexpr uint8_t RATIO = 0x18;
constexpr unsigned RATIO_SHIFT = 3;

constexpr uint8_t LOCK = 0x01;
constexpr uint8_t LOST = 0x02;
constexpr uint8_t CAL_FAIL = 0x04;
constexpr uint8_t SEARCHING = 0x08;
constexpr uint8_t BAD_RATIO = 0x10;

constexpr uint8_t CTRL_RESET = RELOCK | (2 << RATIO_SHIFT);

// bits that always read 0, so a set one means the bus is broken
constexpr uint8_t ZERO_BITS[] = {0xc1, 0xe0, 0xc0, 0x00};

// The registers do not show where a search ends, only its outcome. So a search is waited for
// until lock, cal_fail, or its longest run by the logic's own timers: the bias wait, then seven
// counts, each with its done timeout, in reference cycles (two a clk cycle).
constexpr uint32_t BIAS_CYCLES = 2 * (25 + 64);
constexpr uint32_t STEP_CYCLES = 2 * (128 + 64);
constexpr uint32_t SEARCH_CYCLES = BIAS_CYCLES + 7 * STEP_CYCLES;

constexpr uint32_t POLL_CYCLES = 16;

class Bus {
 public:
  explicit Bus(const sia_bus &bus) : bus_(bus) {}

  sia_status read(unsigned address, uint8_t &data) const {
    int value = bus_.read(bus_.context, address);
    if (value < 0 || value > 0xff) return SIA_BUS_ERROR;
    data = static_cast<uint8_t>(value);
    if (address < 4 && (data & ZERO_BITS[address])) return SIA_BUS_ERROR;
    return SIA_OK;
  }

  sia_status write(unsigned address, uint8_t data) const {
    return bus_.write(bus_.context, address, data) == 0 ? SIA_OK : SIA_BUS_ERROR;
  }

  // A wait is counted in reference cycles by the caller's wait_cycles, not by reads, because a
  // read's length depends on the bus. Bus time comes on top, so a timeout is a lower bound.
  sia_status wait(uint32_t cycles) const {
    if (cycles == 0) return SIA_OK;
    return bus_.wait_cycles(bus_.context, cycles) == 0 ? SIA_OK : SIA_BUS_ERROR;
  }

 private:
  const sia_bus &bus_;
};

}  // namespace

#define CHECK(call)                          \
  do {                                       \
    sia_status checked_ = (call);            \
    if (checked_ != SIA_OK) return checked_; \
  } while (0)

extern "C" {

sia_device *sia_open(const sia_bus *bus) {
  if (!bus || !bus->read || !bus->write || !bus->wait_cycles) return nullptr;
  sia_device *device = new (std::nothrow) sia_device;
  if (device) device->bus = *bus;
  return device;
}

void sia_close(sia_device *device) { delete device; }

sia_status sia_reset(sia_device *device) {
  if (!device) return SIA_BAD_ARGUMENT;
  Bus bus(device->bus);

  CHECK(bus.write(STATUS, LOST | CAL_FAIL | BAD_RATIO));
  CHECK(bus.write(CTRL, CTRL_RESET));

  uint8_t ctrl = 0;
  uint8_t status = 0;
  CHECK(bus.read(CTRL, ctrl));
  CHECK(bus.read(STATUS, status));
  if (ctrl != CTRL_RESET || (status & BAD_RATIO)) return SIA_BUS_ERROR;
  return SIA_OK;
}

sia_status sia_set_ratio(sia_device *device, int ratio) {
  if (!device) return SIA_BAD_ARGUMENT;
  if (ratio < 6 || ratio > 8) return SIA_BAD_RATIO;
  Bus bus(device->bus);

  uint8_t ctrl = 0;
  CHECK(bus.read(CTRL, ctrl));
  uint8_t wanted = static_cast<uint8_t>((ctrl & ~RATIO) | ((ratio - 6) << RATIO_SHIFT));
  CHECK(bus.write(CTRL, wanted));

  // the logic drops a ratio code of 3 whole and flags it
  uint8_t status = 0;
  CHECK(bus.read(STATUS, status));
  if (status & BAD_RATIO) {
    CHECK(bus.write(STATUS, BAD_RATIO));
    return SIA_BAD_RATIO;
  }

  CHECK(bus.read(CTRL, ctrl));
  return ctrl == wanted ? SIA_OK : SIA_BUS_ERROR;
}

sia_status sia_band_search(sia_device *device, int *band, int *count) {
  if (!device) return SIA_BAD_ARGUMENT;
  Bus bus(device->bus);

  uint8_t ctrl = 0;
  CHECK(bus.read(CTRL, ctrl));
  uint8_t wanted = static_cast<uint8_t>(ctrl & ~MANUAL);
  CHECK(bus.write(STATUS, LOST | CAL_FAIL));
  CHECK(bus.write(CTRL, wanted | START));
  CHECK(bus.read(CTRL, ctrl));
  if (ctrl != wanted) return SIA_BUS_ERROR;

  uint8_t status = SEARCHING;
  uint32_t elapsed = 0;
  while (!(status & (LOCK | CAL_FAIL)) && elapsed < SEARCH_CYCLES) {
    uint32_t step = std::min(POLL_CYCLES, SEARCH_CYCLES - elapsed);
    CHECK(bus.wait(step));
    elapsed += step;
    CHECK(bus.read(STATUS, status));
  }

  uint8_t found = 0;
  uint8_t counted = 0;
  CHECK(bus.read(BAND, found));
  CHECK(bus.read(COUNT, counted));
  if (band) *band = found;
  if (count) *count = counted;

  // cal_fail also covers the lock timeout, which may fall inside the wait
  if (status & CAL_FAIL) return SIA_CAL_FAIL;
  if (status & (LOCK | SEARCHING)) return SIA_OK;
  return (status & LOST) ? SIA_LOCK_LOST : SIA_TIMEOUT;
}

sia_status sia_wait_lock(sia_device *device, uint32_t timeout_cycles, uint32_t *waited_cycles) {
  if (!device) return SIA_BAD_ARGUMENT;
  Bus bus(device->bus);

  uint32_t elapsed = 0;
  if (waited_cycles) *waited_cycles = 0;
  while (true) {
    uint8_t status = 0;
    CHECK(bus.read(STATUS, status));

    // A loss is reported once, even when the logic has locked again since. It is cleared here,
    // so the next call waits for the relock.
    if (status & LOST) {
      CHECK(bus.write(STATUS, LOST));
      return SIA_LOCK_LOST;
    }
    if (status & CAL_FAIL) return SIA_CAL_FAIL;
    if (status & LOCK) return SIA_OK;
    if (elapsed >= timeout_cycles) return SIA_TIMEOUT;

    uint32_t step = std::min(POLL_CYCLES, timeout_cycles - elapsed);
    CHECK(bus.wait(step));
    elapsed += step;
    if (waited_cycles) *waited_cycles = elapsed;
  }
}

}  // extern "C"
