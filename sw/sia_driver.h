// Bring-up driver of the Siatick control logic
#ifndef SIA_DRIVER_H
#define SIA_DRIVER_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

typedef enum sia_status {
  SIA_OK = 0,
  SIA_BAD_RATIO = 1,
  SIA_CAL_FAIL = 2,
  SIA_TIMEOUT = 3,
  SIA_LOCK_LOST = 4,
  SIA_BUS_ERROR = 5,
  SIA_BAD_ARGUMENT = 6
} sia_status;

// read returns the register's 8 bits, or a negative value when the access failed;
// write and wait_cycles return 0, or non-zero when they failed
typedef struct sia_bus {
  int (*read)(void *context, unsigned address);
  int (*write)(void *context, unsigned address, unsigned data);
  int (*wait_cycles)(void *context, uint32_t cycles);
  void *context;
} sia_bus;

typedef struct sia_device sia_device;

sia_device *sia_open(const sia_bus *bus);
void sia_close(sia_device *device);

sia_status sia_reset(sia_device *device);
sia_status sia_set_ratio(sia_device *device, int ratio);
sia_status sia_band_search(sia_device *device, int *band, int *count);
sia_status sia_wait_lock(sia_device *device, uint32_t timeout_cycles, uint32_t *waited_cycles);

#ifdef __cplusplus
}
#endif

#endif
