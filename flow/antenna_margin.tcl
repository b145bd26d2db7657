# Antenna repair after global routing, with a margin

# Detailed routing doesn't follow the guides exactly, and every diode added after it needs a second
# pin-access search, so nets within half of their antenna ratio are repaired here, by jumpers and
# diodes, while global routing's pin access is still in memory. The flow's own repair here has no
# margin and leaves nets with a diode that this one can't add to, so ours replaces it.
repair_antennas -ratio_margin 50 -iterations 5
