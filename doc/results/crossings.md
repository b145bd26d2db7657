# Blocks at the crossings of the ranges

Each block's shortest bench was run once at every crossing of the specification's
ranges that the three sign-off corners leave out, by `benches/crossings.py`. The benches
of the sign-off configuration ran through `signoff sim` with the crossings as corners and
that configuration's cells, so the ring is the drawn ring's extraction with its
parallel fingers merged (`build/layout/ring_merged.spice` from `make layout`) and every
other block is its schematic. The ring bench therefore reads the merged netlist here,
not Magic's own netlist of the ring's configuration. The characterisation decks ran in
ngspice with the same model files, on the schematics of their blocks. Where one needs
the ring's input, the ring's diode transistor stands in for it.

Each figure is judged against its row of the locked limits or, where no row exists, the
block's budget. CPU time is that of the whole bench run. The commit is the last one that
changed the simulated sources (decks, netlists, layout and this configuration) when the
run started, marked +changes where they had local changes.

| crossing | process | supply | temperature | resistors and MIM |
|---|---|---|---|---|
| ss_cold_low | ss | 1.71 V | -40 °C | high |
| ss_cold_high | ss | 1.89 V | -40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ss_hot_rc_low | ss | 1.71 V | 125 °C | low |
| ss_cold_rc_low | ss | 1.71 V | -40 °C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 °C | high |
| ff_hot_rc_high | ff | 1.71 V | 125 °C | high |

## Results

| block | bench | crossing | figure | value | limit | result | CPU min | commit |
|---|---|---|---|---|---|---|---|---|
| vco | vco | ss 1.71 V -40 °C, R/C high | f_low_ghz | 0.2914 | ≤ 0.8 | met | 5.0 | 69cffbe+changes |
| vco | vco | ss 1.71 V -40 °C, R/C high | f_high_ghz | 1.264 | ≥ 1 | met | 5.0 | 69cffbe+changes |
| vco | vco | ss 1.71 V -40 °C, R/C high | band_overlap_min_pct | 28.29 | ≥ 20 | met | 5.0 | 69cffbe+changes |
| vco | vco | ss 1.71 V -40 °C, R/C high | supply_pushing_pct_per_v | 2.663 | ≤ 5 | met | 5.0 | 69cffbe+changes |
| vco | vco | ss 1.89 V -40 °C, R/C high | f_low_ghz | 0.2918 | ≤ 0.8 | met | 4.8 | 69cffbe+changes |
| vco | vco | ss 1.89 V -40 °C, R/C high | f_high_ghz | 1.271 | ≥ 1 | met | 4.8 | 69cffbe+changes |
| vco | vco | ss 1.89 V -40 °C, R/C high | band_overlap_min_pct | 28.05 | ≥ 20 | met | 4.8 | 69cffbe+changes |
| vco | vco | ss 1.89 V -40 °C, R/C high | supply_pushing_pct_per_v | 0.2113 | ≤ 5 | met | 4.8 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C low | f_low_ghz | 0.8262 | ≤ 0.8 | missed | 3.6 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C low | f_high_ghz | 2.373 | ≥ 1 | met | 3.6 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C low | band_overlap_min_pct | 33.73 | ≥ 20 | met | 3.6 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C low | supply_pushing_pct_per_v | 16.49 | ≤ 5 | missed | 3.6 | 69cffbe+changes |
| vco | vco | ss 1.71 V 125 °C, R/C low | f_low_ghz | 0.7346 | ≤ 0.8 | met | 3.4 | 69cffbe+changes |
| vco | vco | ss 1.71 V 125 °C, R/C low | f_high_ghz | 2.042 | ≥ 1 | met | 3.4 | 69cffbe+changes |
| vco | vco | ss 1.71 V 125 °C, R/C low | band_overlap_min_pct | 7.282 | ≥ 20 | missed | 3.4 | 69cffbe+changes |
| vco | vco | ss 1.71 V 125 °C, R/C low | supply_pushing_pct_per_v | 52.58 | ≤ 5 | missed | 3.4 | 69cffbe+changes |
| vco | vco | ss 1.71 V -40 °C, R/C low | f_low_ghz | 0.5237 | ≤ 0.8 | met | 4.3 | 69cffbe+changes |
| vco | vco | ss 1.71 V -40 °C, R/C low | f_high_ghz | 1.706 | ≥ 1 | met | 4.3 | 69cffbe+changes |
| vco | vco | ss 1.71 V -40 °C, R/C low | band_overlap_min_pct | 40.55 | ≥ 20 | met | 4.3 | 69cffbe+changes |
| vco | vco | ss 1.71 V -40 °C, R/C low | supply_pushing_pct_per_v | 13.64 | ≤ 5 | missed | 4.3 | 69cffbe+changes |
| vco | vco | ff 1.89 V -40 °C, R/C high | f_low_ghz | 0.3119 | ≤ 0.8 | met | 6.8 | 69cffbe+changes |
| vco | vco | ff 1.89 V -40 °C, R/C high | f_high_ghz | 1.394 | ≥ 1 | met | 6.8 | 69cffbe+changes |
| vco | vco | ff 1.89 V -40 °C, R/C high | band_overlap_min_pct | 30.36 | ≥ 20 | met | 6.8 | 69cffbe+changes |
| vco | vco | ff 1.89 V -40 °C, R/C high | supply_pushing_pct_per_v | 0.4384 | ≤ 5 | met | 6.8 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C high | f_low_ghz | 0.4755 | ≤ 0.8 | met | 4.1 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C high | f_high_ghz | 1.839 | ≥ 1 | met | 4.1 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C high | band_overlap_min_pct | 32.59 | ≥ 20 | met | 4.1 | 69cffbe+changes |
| vco | vco | ff 1.71 V 125 °C, R/C high | supply_pushing_pct_per_v | 0.4344 | ≤ 5 | met | 4.1 | 69cffbe+changes |
| tap | tap | ss 1.71 V -40 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ss 1.71 V -40 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ss 1.89 V -40 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ss 1.89 V -40 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ff 1.71 V 125 °C, R/C low | ratio_min | 16 | ≥ 16 | met | 0.2 | 69cffbe+changes |
| tap | tap | ff 1.71 V 125 °C, R/C low | ratio_max | 16 | ≤ 16 | met | 0.2 | 69cffbe+changes |
| tap | tap | ss 1.71 V 125 °C, R/C low | ratio_min | 16 | ≥ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ss 1.71 V 125 °C, R/C low | ratio_max | 16 | ≤ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ss 1.71 V -40 °C, R/C low | ratio_min | 16 | ≥ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ss 1.71 V -40 °C, R/C low | ratio_max | 16 | ≤ 16 | met | 0.1 | 69cffbe+changes |
| tap | tap | ff 1.89 V -40 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.2 | 69cffbe+changes |
| tap | tap | ff 1.89 V -40 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.2 | 69cffbe+changes |
| tap | tap | ff 1.71 V 125 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.2 | 69cffbe+changes |
| tap | tap | ff 1.71 V 125 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.2 | 69cffbe+changes |
| divider | divider | ss 1.71 V -40 °C, R/C high | miscounts | 0 | ≤ 0 | met | 1.9 | 69cffbe+changes |
| divider | divider | ss 1.89 V -40 °C, R/C high | miscounts | 0 | ≤ 0 | met | 2.1 | 69cffbe+changes |
| divider | divider | ff 1.71 V 125 °C, R/C low | miscounts | 0 | ≤ 0 | met | 2.3 | 69cffbe+changes |
| divider | divider | ss 1.71 V 125 °C, R/C low | miscounts | 0 | ≤ 0 | met | 2.4 | 69cffbe+changes |
| divider | divider | ss 1.71 V -40 °C, R/C low | miscounts | 0 | ≤ 0 | met | 1.8 | 69cffbe+changes |
| divider | divider | ff 1.89 V -40 °C, R/C high | miscounts | 0 | ≤ 0 | met | 2.3 | 69cffbe+changes |
| divider | divider | ff 1.71 V 125 °C, R/C high | miscounts | 0 | ≤ 0 | met | 1.9 | 69cffbe+changes |
| bbpd | bbpd | ss 1.71 V -40 °C, R/C high | static_phase_error_ps | 14.53 | ≤ 80 | met | 0.2 | 69cffbe+changes |
| bbpd | bbpd | ss 1.89 V -40 °C, R/C high | static_phase_error_ps | 10.78 | ≤ 80 | met | 0.2 | 69cffbe+changes |
| bbpd | bbpd | ff 1.71 V 125 °C, R/C low | static_phase_error_ps | 9.842 | ≤ 80 | met | 0.2 | 69cffbe+changes |
| bbpd | bbpd | ss 1.71 V 125 °C, R/C low | static_phase_error_ps | 9.842 | ≤ 80 | met | 0.2 | 69cffbe+changes |
| bbpd | bbpd | ss 1.71 V -40 °C, R/C low | static_phase_error_ps | 14.53 | ≤ 80 | met | 0.2 | 69cffbe+changes |
| bbpd | bbpd | ff 1.89 V -40 °C, R/C high | static_phase_error_ps | 1.407 | ≤ 80 | met | 0.2 | 69cffbe+changes |
| bbpd | bbpd | ff 1.71 V 125 °C, R/C high | static_phase_error_ps | 9.842 | ≤ 80 | met | 0.2 | 69cffbe+changes |
| dac | dac | ss 1.71 V -40 °C, R/C high | dnl_max_lsb | 0.04302 | ≤ 0.5 | met | 0.2 | 69cffbe+changes |
| dac | dac | ss 1.89 V -40 °C, R/C high | dnl_max_lsb | 0.01607 | ≤ 0.5 | met | 0.2 | 69cffbe+changes |
| dac | dac | ff 1.71 V 125 °C, R/C low | dnl_max_lsb | 1.184 | ≤ 0.5 | missed | 0.2 | 69cffbe+changes |
| dac | dac | ss 1.71 V 125 °C, R/C low | dnl_max_lsb | 0.01629 | ≤ 0.5 | met | 0.3 | 69cffbe+changes |
| dac | dac | ss 1.71 V -40 °C, R/C low | dnl_max_lsb | 0.04302 | ≤ 0.5 | met | 0.2 | 69cffbe+changes |
| dac | dac | ff 1.89 V -40 °C, R/C high | dnl_max_lsb | 0.01798 | ≤ 0.5 | met | 0.9 | 69cffbe+changes |
| dac | dac | ff 1.71 V 125 °C, R/C high | dnl_max_lsb | 1.184 | ≤ 0.5 | missed | 0.3 | 69cffbe+changes |
| ring | ring | ss 1.71 V -40 °C, R/C high | band_overlap_min_pct | 73.5 | ≥ 20 | met | 0.5 | 69cffbe+changes |
| ring | ring | ss 1.89 V -40 °C, R/C high | band_overlap_min_pct | 73.08 | ≥ 20 | met | 0.3 | 69cffbe+changes |
| ring | ring | ff 1.71 V 125 °C, R/C low | band_overlap_min_pct | 79.72 | ≥ 20 | met | 0.3 | 69cffbe+changes |
| ring | ring | ss 1.71 V 125 °C, R/C low | band_overlap_min_pct | 79.72 | ≥ 20 | met | 0.4 | 69cffbe+changes |
| ring | ring | ss 1.71 V -40 °C, R/C low | band_overlap_min_pct | 79.68 | ≥ 20 | met | 0.5 | 69cffbe+changes |
| ring | ring | ff 1.89 V -40 °C, R/C high | band_overlap_min_pct | 72.8 | ≥ 20 | met | 0.6 | 69cffbe+changes |
| ring | ring | ff 1.71 V 125 °C, R/C high | band_overlap_min_pct | 73.83 | ≥ 20 | met | 0.4 | 69cffbe+changes |
| cp | cp_match | ss 1.71 V -40 °C, R/C high | mismatch_max_pct | 1.752 | ≤ 5 | met | 0.0 | 69cffbe+changes |
| cp | cp_match | ss 1.89 V -40 °C, R/C high | mismatch_max_pct | 1.752 | ≤ 5 | met | 0.0 | 69cffbe+changes |
| cp | cp_match | ff 1.71 V 125 °C, R/C low | mismatch_max_pct | 3.113 | ≤ 5 | met | 0.0 | 69cffbe+changes |
| cp | cp_match | ss 1.71 V 125 °C, R/C low | mismatch_max_pct | 1.67 | ≤ 5 | met | 0.0 | 69cffbe+changes |
| cp | cp_match | ss 1.71 V -40 °C, R/C low | mismatch_max_pct | 1.752 | ≤ 5 | met | 0.0 | 69cffbe+changes |
| cp | cp_match | ff 1.89 V -40 °C, R/C high | mismatch_max_pct | 1.362 | ≤ 5 | met | 0.0 | 69cffbe+changes |
| cp | cp_match | ff 1.71 V 125 °C, R/C high | mismatch_max_pct | 3.113 | ≤ 5 | met | 0.0 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C high | vtoi_ratio | 2.089 | 1.9 to 2.1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C high | vtoi_ripple_pole_mhz | 5.586 | 5 to 10 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C high | ictl_max_v | 0.854 | ≤ 1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.89 V -40 °C, R/C high | vtoi_ratio | 2.069 | 1.9 to 2.1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.89 V -40 °C, R/C high | vtoi_ripple_pole_mhz | 5.589 | 5 to 10 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.89 V -40 °C, R/C high | ictl_max_v | 0.854 | ≤ 1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C low | vtoi_ratio | 2.08 | 1.9 to 2.1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C low | vtoi_ripple_pole_mhz | 8.483 | 5 to 10 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C low | ictl_max_v | 0.8212 | ≤ 1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V 125 °C, R/C low | vtoi_ratio | 2.08 | 1.9 to 2.1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V 125 °C, R/C low | vtoi_ripple_pole_mhz | 8.649 | 5 to 10 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V 125 °C, R/C low | ictl_max_v | 0.8568 | ≤ 1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C low | vtoi_ratio | 2.099 | 1.9 to 2.1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C low | vtoi_ripple_pole_mhz | 9.394 | 5 to 10 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C low | ictl_max_v | 0.8673 | ≤ 1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.89 V -40 °C, R/C high | vtoi_ratio | 2.047 | 1.9 to 2.1 | met | 0.2 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.89 V -40 °C, R/C high | vtoi_ripple_pole_mhz | 5.482 | 5 to 10 | met | 0.2 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.89 V -40 °C, R/C high | ictl_max_v | 0.8202 | ≤ 1 | met | 0.2 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C high | vtoi_ratio | 2.068 | 1.9 to 2.1 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C high | vtoi_ripple_pole_mhz | 5.063 | 5 to 10 | met | 0.1 | 69cffbe+changes |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C high | ictl_max_v | 0.803 | ≤ 1 | met | 0.1 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C high | skew 0: up_width_ps | 259.5 | 150 to 250 | missed | 1.4 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C high | skew 0: dn_width_ps | 262 | 150 to 250 | missed | 1.4 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.89 V -40 °C, R/C high | skew 0: up_width_ps | 206.6 | 150 to 250 | met | 1.5 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.89 V -40 °C, R/C high | skew 0: dn_width_ps | 208.9 | 150 to 250 | met | 1.5 | 69cffbe+changes |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C low | skew 0: up_width_ps | 181.9 | 150 to 250 | met | 1.6 | 69cffbe+changes |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C low | skew 0: dn_width_ps | 183.3 | 150 to 250 | met | 1.6 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.71 V 125 °C, R/C low | skew 0: up_width_ps | 246.5 | 150 to 250 | met | 1.7 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.71 V 125 °C, R/C low | skew 0: dn_width_ps | 248.1 | 150 to 250 | met | 1.7 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C low | skew 0: up_width_ps | 259.5 | 150 to 250 | missed | 2.2 | 69cffbe+changes |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C low | skew 0: dn_width_ps | 262 | 150 to 250 | missed | 2.2 | 69cffbe+changes |
| pfd | pfd_reset | ff 1.89 V -40 °C, R/C high | skew 0: up_width_ps | 153.2 | 150 to 250 | met | 2.0 | 69cffbe+changes |
| pfd | pfd_reset | ff 1.89 V -40 °C, R/C high | skew 0: dn_width_ps | 155.4 | 150 to 250 | met | 2.0 | 69cffbe+changes |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C high | skew 0: up_width_ps | 181.9 | 150 to 250 | met | 1.6 | 69cffbe+changes |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C high | skew 0: dn_width_ps | 183.3 | 150 to 250 | met | 1.6 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C high | dac_dnl_lsb | 0.02724 | ≤ 0.5 | met | 0.8 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C high | dac_dnl_headroom_lsb | 0.02765 | ≤ 0.5 | met | 0.8 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C high | ictl_max_v | 0.8321 | ≤ 1 | met | 0.8 | 69cffbe+changes |
| dac | dac_dnl | ss 1.89 V -40 °C, R/C high | dac_dnl_lsb | 0.01577 | ≤ 0.5 | met | 0.9 | 69cffbe+changes |
| dac | dac_dnl | ss 1.89 V -40 °C, R/C high | dac_dnl_headroom_lsb | 0.005544 | ≤ 0.5 | met | 0.9 | 69cffbe+changes |
| dac | dac_dnl | ss 1.89 V -40 °C, R/C high | ictl_max_v | 0.8325 | ≤ 1 | met | 0.9 | 69cffbe+changes |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C low | dac_dnl_lsb | 0.009247 | ≤ 0.5 | met | 0.6 | 69cffbe+changes |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C low | dac_dnl_headroom_lsb | 0.01612 | ≤ 0.5 | met | 0.6 | 69cffbe+changes |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C low | ictl_max_v | 0.8031 | ≤ 1 | met | 0.6 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V 125 °C, R/C low | dac_dnl_lsb | 0.02186 | ≤ 0.5 | met | 0.7 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V 125 °C, R/C low | dac_dnl_headroom_lsb | 0.04496 | ≤ 0.5 | met | 0.7 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V 125 °C, R/C low | ictl_max_v | 0.8342 | ≤ 1 | met | 0.7 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C low | dac_dnl_lsb | 0.03799 | ≤ 0.5 | met | 0.8 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C low | dac_dnl_headroom_lsb | 0.04053 | ≤ 0.5 | met | 0.8 | 69cffbe+changes |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C low | ictl_max_v | 0.8402 | ≤ 1 | met | 0.8 | 69cffbe+changes |
| dac | dac_dnl | ff 1.89 V -40 °C, R/C high | dac_dnl_lsb | 0.01927 | ≤ 0.5 | met | 1.2 | 69cffbe+changes |
| dac | dac_dnl | ff 1.89 V -40 °C, R/C high | dac_dnl_headroom_lsb | 0.003269 | ≤ 0.5 | met | 1.2 | 69cffbe+changes |
| dac | dac_dnl | ff 1.89 V -40 °C, R/C high | ictl_max_v | 0.7995 | ≤ 1 | met | 1.2 | 69cffbe+changes |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C high | dac_dnl_lsb | 0.006914 | ≤ 0.5 | met | 0.7 | 69cffbe+changes |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C high | dac_dnl_headroom_lsb | 0.007121 | ≤ 0.5 | met | 0.7 | 69cffbe+changes |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C high | ictl_max_v | 0.7898 | ≤ 1 | met | 0.7 | 69cffbe+changes |
| bias | bias_start | ss 1.71 V -40 °C, R/C high | start_us | 8.093 | printed | met | 0.4 | 69cffbe+changes |
| bias | bias_start | ss 1.89 V -40 °C, R/C high | start_us | 7.856 | printed | met | 0.7 | 69cffbe+changes |
| bias | bias_start | ff 1.71 V 125 °C, R/C low | start_us | 7.789 | printed | met | 0.6 | 69cffbe+changes |
| bias | bias_start | ss 1.71 V 125 °C, R/C low | start_us | 8.546 | printed | met | 0.7 | 69cffbe+changes |
| bias | bias_start | ss 1.71 V -40 °C, R/C low | start_us | 7.514 | printed | met | 0.6 | 69cffbe+changes |
| bias | bias_start | ff 1.89 V -40 °C, R/C high | start_us | 7.876 | printed | met | 0.5 | 69cffbe+changes |
| bias | bias_start | ff 1.71 V 125 °C, R/C high | start_us | 11.62 | printed | met | 0.4 | 69cffbe+changes |

## Limits

| block | figure | limit | source |
|---|---|---|---|
| vco | f_low_ghz | ≤ 0.8 | row tuning_low |
| vco | f_high_ghz | ≥ 1 | row tuning_high |
| vco | band_overlap_min_pct | ≥ 20 | row band_overlap |
| ring | band_overlap_min_pct | ≥ 20 | row ring_band_overlap |
| tap | ratio_min | ≥ 16 | row tap_low |
| tap | ratio_max | ≤ 16 | row tap_high |
| divider | miscounts | ≤ 0 | row divider_count |
| bbpd | static_phase_error_ps | ≤ 80 | row static_phase_error |
| vco | supply_pushing_pct_per_v | ≤ 5 | row supply_pushing |
| dac | dnl_max_lsb | ≤ 0.5 | row dac_dnl |
| cp | mismatch_max_pct | ≤ 5 | Purtick architecture, Analog blocks: up/dn mismatch within 5 % over the vp swing at 1.71 V |
| vtoi | vtoi_ratio | 1.9 to 2.1 | Purtick architecture, Analog blocks: (R_p/R_d)·I_p within 5 % of R_p/R_d = 2 |
| vtoi | vtoi_ripple_pole_mhz | 5 to 10 | Purtick architecture, Loop equations: ripple pole 5 to 10 MHz |
| vtoi | ictl_max_v | ≤ 1 | Purtick block interfaces, Control node: V(ictl) below 1.0 V at every corner |
| pfd | skew 0: up_width_ps | 150 to 250 | Purtick architecture, Analog blocks: reset delay 150 to 250 ps |
| pfd | skew 0: dn_width_ps | 150 to 250 | Purtick architecture, Analog blocks: reset delay 150 to 250 ps |
| dac | dac_dnl_lsb | ≤ 0.5 | Purtick architecture, Analog blocks: DNL within ±0.5 LSB |
| dac | dac_dnl_headroom_lsb | ≤ 0.5 | Purtick architecture, Analog blocks: DNL within ±0.5 LSB, at the ring's least headroom |
| dac | ictl_max_v | ≤ 1 | Purtick block interfaces, Control node: V(ictl) below 1.0 V at every corner |
| bias | start_us | printed | the bias starts: the deck prints start_us only once ib_cp has passed 5 µA |

## Misses and runs that did not complete

- vco at ff 1.71 V 125 °C, R/C low: f_low_ghz = 0.8262 (limit ≤ 0.8)
- vco at ff 1.71 V 125 °C, R/C low: supply_pushing_pct_per_v = 16.49 (limit ≤ 5)
- vco at ss 1.71 V 125 °C, R/C low: band_overlap_min_pct = 7.282 (limit ≥ 20)
- vco at ss 1.71 V 125 °C, R/C low: supply_pushing_pct_per_v = 52.58 (limit ≤ 5)
- vco at ss 1.71 V -40 °C, R/C low: supply_pushing_pct_per_v = 13.64 (limit ≤ 5)
- dac at ff 1.71 V 125 °C, R/C low: dnl_max_lsb = 1.184 (limit ≤ 0.5)
- dac at ff 1.71 V 125 °C, R/C high: dnl_max_lsb = 1.184 (limit ≤ 0.5)
- pfd at ss 1.71 V -40 °C, R/C high: skew 0: up_width_ps = 259.5 (limit 150 to 250)
- pfd at ss 1.71 V -40 °C, R/C high: skew 0: dn_width_ps = 262 (limit 150 to 250)
- pfd at ss 1.71 V -40 °C, R/C low: skew 0: up_width_ps = 259.5 (limit 150 to 250)
- pfd at ss 1.71 V -40 °C, R/C low: skew 0: dn_width_ps = 262 (limit 150 to 250)
