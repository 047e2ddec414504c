import ctypes

OK = 0
ERROR_ARGUMENT = -1
ERROR_BUS = -2
ERROR_ID = -3
ERROR_INVALID_DIVIDE = -4
ERROR_BUSY = -5
ERROR_TIMEOUT = -6
ERROR_NO_BAND = -7
ERROR_REFERENCE_LOST = -8
ERROR_OFF = -9
ERROR_INVALID_PERIOD = -10

READ_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32,
                           ctypes.POINTER(ctypes.c_uint32))
WRITE_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)


class ObeliqBus(ctypes.Structure):
    _fields_ = [("read", READ_FN), ("write", WRITE_FN), ("context", ctypes.c_void_p)]


class ObeliqStatus(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint) for name in
                ("state", "lock", "no_band", "ref_lost", "table_valid", "band", "g", "n", "ps")]


class Bus:
    """Python register access behind an obeliq_bus.

    read(address) returns the value, or None for pslverr; write(address, value) returns
    False for pslverr. An exception in either is kept in `exception` and reaches the
    library as a bus error, since ctypes cannot pass it through C.
    """

    def __init__(self, read, write):
        self.exception = None
        self._read = read
        self._write = write
        self._read_fn = READ_FN(self._on_read)
        self._write_fn = WRITE_FN(self._on_write)
        self.struct = ObeliqBus(self._read_fn, self._write_fn, None)

    @property
    def pointer(self):
        return ctypes.byref(self.struct)

    def _on_read(self, context, address, value):
        try:
            result = self._read(address)
        except Exception as error:
            self.exception = error
            return 1
        if result is None:
            return 1
        value[0] = result & 0xFFFFFFFF
        return 0

    def _on_write(self, context, address, value):
        try:
            return 0 if self._write(address, value) else 1
        except Exception as error:
            self.exception = error
            return 1


def load(path):
    library = ctypes.CDLL(str(path))
    bus = ctypes.POINTER(ObeliqBus)

    for name in ("obeliq_power_up", "obeliq_set_divide"):
        getattr(library, name).argtypes = [bus, ctypes.c_double, ctypes.c_uint]
    library.obeliq_divide_word.argtypes = [ctypes.c_double, ctypes.POINTER(ctypes.c_uint32)]
    library.obeliq_read_divide.argtypes = [bus, ctypes.POINTER(ctypes.c_double)]
    library.obeliq_set_dtc_period.argtypes = [bus, ctypes.c_uint]
    library.obeliq_read_dtc_period.argtypes = [bus, ctypes.POINTER(ctypes.c_uint)]
    for name in ("obeliq_wait_lock", "obeliq_band_search", "obeliq_recover_reference"):
        getattr(library, name).argtypes = [bus, ctypes.c_uint]
    library.obeliq_read_status.argtypes = [bus, ctypes.POINTER(ObeliqStatus)]
    for name in ("obeliq_power_up", "obeliq_set_divide", "obeliq_wait_lock", "obeliq_band_search",
                 "obeliq_recover_reference", "obeliq_read_status", "obeliq_divide_word", "obeliq_read_divide",
                 "obeliq_set_dtc_period", "obeliq_read_dtc_period"):
        getattr(library, name).restype = ctypes.c_int

    library.obeliq_error_text.argtypes = [ctypes.c_int]
    library.obeliq_error_text.restype = ctypes.c_char_p
    return library
