# Reset values of the writable registers, read-back and refused writes. N_INT takes 11 to 27 and
# the monitor gate 64 to 2,048, so their read-back values stay inside those ranges. Read-only
# registers follow the running logic from the first cycles after reset, so only their refusal of a
# write is checked. STATUS takes writes (a 1 in monitor_flag clears the flag) and is not listed.
kind = "registers"
parameters = "tests/cases/model/params_tt.json"
reset_checked = ["CONTROL", "N_INT", "FRAC", "OVERRIDE", "OVERRIDE_DAC", "LOCK_THRESHOLDS",
                 "MONITOR_GATE", "MONITOR_WINDOW"]

[read_back]
FRAC = [0x5A5A5, 0xA5A5A]
N_INT = [11, 27, 21]
OVERRIDE = [0x02A5_155A, 0x015A_0AA5]
OVERRIDE_DAC = [0x2A5, 0x15A]
LOCK_THRESHOLDS = [0x02A5_015A, 0x015A_02A5]
MONITOR_GATE = [64, 2048, 0x5A5]
MONITOR_WINDOW = [0x25A5_1A5A, 0x1A5A_25A5]
CONTROL = [0x1F2, 0x0E0, 0x000]

[refused]
N_INT = [10, 28]
MONITOR_GATE = [63, 2049, 0]
DAC_CODE = [0]
MONITOR_COUNT = [0]
CALIBRATION = [0]
