"""Register map of purtick_logic (APB3 on ref_clk, byte addresses, 32-bit registers)."""

# name: address, reset value, access, fields as (low bit, width). A register may also name fields
# that a write of 1 clears; it then takes writes, and its other bits ignore them.
REGISTERS = {
    "CONTROL": {
        "address": 0x00, "reset": 0x00000001, "access": "rw",
        "fields": {"enable": (0, 1), "frac_mode": (1, 1), "start": (2, 1),
                   "override_band": (4, 1), "override_dac": (5, 1), "override_trim": (6, 1),
                   "override_loop": (7, 1), "output_force": (8, 1)},
    },
    "N_INT": {
        "address": 0x04, "reset": 18, "access": "rw",
        "fields": {"n_int": (0, 5)},
    },
    "FRAC": {
        "address": 0x08, "reset": 0, "access": "rw",
        "fields": {"frac": (0, 20)},
    },
    "OVERRIDE": {
        "address": 0x0C, "reset": 0x000D0C08, "access": "rw",
        "fields": {"band": (0, 4), "cp_trim": (8, 5), "k_i": (16, 8), "loop_closed": (24, 1),
                   "tracking_gear": (25, 1)},
    },
    "OVERRIDE_DAC": {
        "address": 0x10, "reset": 512, "access": "rw",
        "fields": {"dac_code": (0, 10)},
    },
    "LOCK_THRESHOLDS": {
        "address": 0x14, "reset": 0x01000040, "access": "rw",
        "fields": {"r_lock": (0, 10), "r_loss": (16, 10)},
    },
    "MONITOR_GATE": {
        "address": 0x18, "reset": 2048, "access": "rw",
        "fields": {"gate": (0, 12)},
    },
    "MONITOR_WINDOW": {
        "address": 0x1C, "reset": 0x3FFF0000, "access": "rw",
        "fields": {"low": (0, 14), "high": (16, 14)},
    },
    "STATUS": {
        "address": 0x20, "reset": 0x0D0C0800, "access": "ro",
        "fields": {"lock": (0, 1), "cal_error": (1, 1), "monitor_flag": (2, 1), "gear_high": (3, 1),
                   "state": (4, 4), "band": (8, 4), "cp_trim": (16, 5), "k_i": (24, 8)},
        "write_one_to_clear": ("monitor_flag",),
    },
    "DAC_CODE": {
        "address": 0x24, "reset": 0, "access": "ro",
        "fields": {"dac_code": (0, 10)},
    },
    "MONITOR_COUNT": {
        "address": 0x28, "reset": 0, "access": "ro",
        "fields": {"count": (0, 14), "measurements": (16, 8)},
    },
    "CALIBRATION": {
        "address": 0x2C, "reset": 0x02000000, "access": "ro",
        "fields": {"delta_count": (0, 15), "preset": (16, 10)},
    },
}

# STATUS.state
STATES = {0: "OFF", 1: "BIAS", 2: "RING", 3: "BAND", 4: "TRIM", 5: "CLOSE", 6: "CLOSED",
          7: "RETRIM", 8: "ERROR"}


def field(register, name, value):
    """Value of one field of a register word."""
    low, width = REGISTERS[register]["fields"][name]
    return (value >> low) & ((1 << width) - 1)
