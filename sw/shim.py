"""ctypes binding of the bring-up driver, with the register bus in Python."""
import ctypes
import enum
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "sw" / "libsia_driver.so"


class Status(enum.IntEnum):
    OK = 0
    BAD_RATIO = 1
    CAL_FAIL = 2
    TIMEOUT = 3
    LOCK_LOST = 4
    BUS_ERROR = 5
    BAD_ARGUMENT = 6


class BusError(Exception):
    """Raised by a bus callback for an access that failed; the driver then returns BUS_ERROR."""


READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint)
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint)
WAIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait_cycles", WAIT), ("context", ctypes.c_void_p)]


def load(path=LIBRARY):
    """The driver library with its signatures declared. Build it with `make sw`."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no driver library {path}; `make sw` builds it")
    library = ctypes.CDLL(str(path))
    library.sia_open.argtypes = [ctypes.POINTER(Bus)]
    library.sia_open.restype = ctypes.c_void_p
    library.sia_close.argtypes = [ctypes.c_void_p]
    library.sia_close.restype = None
    library.sia_reset.argtypes = [ctypes.c_void_p]
    library.sia_set_ratio.argtypes = [ctypes.c_void_p, ctypes.c_int]
    library.sia_band_search.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_int), ctypes.POINTER(ctypes.c_int)]
    library.sia_wait_lock.argtypes = [ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32)]
    for name in ("sia_reset", "sia_set_ratio", "sia_band_search", "sia_wait_lock"):
        getattr(library, name).restype = ctypes.c_int
    return library


class Driver:
    """The four driver calls over Python callbacks: read(address) -> int, write(address, data)
    and wait_cycles(count) in reference cycles.

    A callback raises BusError for a failed access. Any other exception in a callback is
    reported to the driver as a bus error too, and raised again once the call returns, so a
    broken bench never passes for a broken bus.
    """

    def __init__(self, read, write, wait_cycles, library=None):
        self.library = library if library is not None else load()
        self.fault = None
        self.bus = Bus(READ(self._guard(read, self._read_value)), WRITE(self._guard(write, lambda result: 0)),
                       WAIT(self._guard(wait_cycles, lambda result: 0)), None)
        self.device = self.library.sia_open(ctypes.byref(self.bus))
        if not self.device:
            raise RuntimeError("sia_open refused the bus")

    @staticmethod
    def _read_value(value):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 0xFF:
            return -1
        return value

    def _guard(self, callback, convert):
        def call(context, *arguments):
            try:
                return convert(callback(*arguments))
            except BusError:
                return -1
            except BaseException as error:  # noqa: BLE001
                if self.fault is None:
                    self.fault = error
                return -1
        return call

    def _status(self, code):
        fault, self.fault = self.fault, None
        if fault is not None:
            raise fault
        return Status(code)

    def close(self):
        if self.device:
            self.library.sia_close(self.device)
            self.device = None

    def reset(self):
        return self._status(self.library.sia_reset(self.device))

    def set_ratio(self, ratio):
        if isinstance(ratio, bool) or not isinstance(ratio, int):
            raise TypeError(f"ratio {ratio!r}")
        return self._status(self.library.sia_set_ratio(self.device, ratio))

    def band_search(self):
        """(status, band, last count)."""
        band, count = ctypes.c_int(-1), ctypes.c_int(-1)
        status = self._status(self.library.sia_band_search(self.device, ctypes.byref(band), ctypes.byref(count)))
        return status, band.value, count.value

    def wait_lock(self, timeout_cycles):
        """(status, reference cycles waited)."""
        if isinstance(timeout_cycles, bool) or not isinstance(timeout_cycles, int) or not 0 <= timeout_cycles < 2**32:
            raise ValueError(f"timeout of {timeout_cycles!r} reference cycles")
        waited = ctypes.c_uint32(0)
        status = self._status(self.library.sia_wait_lock(self.device, timeout_cycles, ctypes.byref(waited)))
        return status, waited.value
