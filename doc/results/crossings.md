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
| vco | vco | ss 1.71 V -40 °C, R/C high | f_low_ghz | 0.3007 | ≤ 0.8 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.71 V -40 °C, R/C high | f_high_ghz | 1.342 | ≥ 1 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.71 V -40 °C, R/C high | band_overlap_min_pct | 25.79 | ≥ 20 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.89 V -40 °C, R/C high | f_low_ghz | 0.3161 | ≤ 0.8 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.89 V -40 °C, R/C high | f_high_ghz | 1.409 | ≥ 1 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.89 V -40 °C, R/C high | band_overlap_min_pct | 23.94 | ≥ 20 | met | 1.9 | ee7e339 |
| vco | vco | ff 1.71 V 125 °C, R/C low | f_low_ghz | 0.7397 | ≤ 0.8 | met | 1.9 | ee7e339 |
| vco | vco | ff 1.71 V 125 °C, R/C low | f_high_ghz | 2.342 | ≥ 1 | met | 1.9 | ee7e339 |
| vco | vco | ff 1.71 V 125 °C, R/C low | band_overlap_min_pct | 51.61 | ≥ 20 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.71 V 125 °C, R/C low | f_low_ghz | 0.6804 | ≤ 0.8 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.71 V 125 °C, R/C low | f_high_ghz | 2.074 | ≥ 1 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.71 V 125 °C, R/C low | band_overlap_min_pct | 39.85 | ≥ 20 | met | 1.9 | ee7e339 |
| vco | vco | ss 1.71 V -40 °C, R/C low | f_low_ghz | 0.5199 | ≤ 0.8 | met | 2.1 | ee7e339 |
| vco | vco | ss 1.71 V -40 °C, R/C low | f_high_ghz | 1.775 | ≥ 1 | met | 2.1 | ee7e339 |
| vco | vco | ss 1.71 V -40 °C, R/C low | band_overlap_min_pct | 45.07 | ≥ 20 | met | 2.1 | ee7e339 |
| vco | vco | ff 1.89 V -40 °C, R/C high | f_low_ghz | 0.3505 | ≤ 0.8 | met | 2.9 | ee7e339 |
| vco | vco | ff 1.89 V -40 °C, R/C high | f_high_ghz | 1.588 | ≥ 1 | met | 2.9 | ee7e339 |
| vco | vco | ff 1.89 V -40 °C, R/C high | band_overlap_min_pct | 22.81 | ≥ 20 | met | 2.9 | ee7e339 |
| vco | vco | ff 1.71 V 125 °C, R/C high | f_low_ghz | 0.4416 | ≤ 0.8 | met | 2.1 | ee7e339 |
| vco | vco | ff 1.71 V 125 °C, R/C high | f_high_ghz | 1.82 | ≥ 1 | met | 2.1 | ee7e339 |
| vco | vco | ff 1.71 V 125 °C, R/C high | band_overlap_min_pct | 38.43 | ≥ 20 | met | 2.1 | ee7e339 |
| tap | tap | ss 1.71 V -40 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.2 | ee7e339 |
| tap | tap | ss 1.71 V -40 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.2 | ee7e339 |
| tap | tap | ss 1.89 V -40 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.2 | ee7e339 |
| tap | tap | ss 1.89 V -40 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.2 | ee7e339 |
| tap | tap | ff 1.71 V 125 °C, R/C low | ratio_min | 16 | ≥ 16 | met | 0.2 | ee7e339 |
| tap | tap | ff 1.71 V 125 °C, R/C low | ratio_max | 16 | ≤ 16 | met | 0.2 | ee7e339 |
| tap | tap | ss 1.71 V 125 °C, R/C low | ratio_min | 16 | ≥ 16 | met | 0.2 | ee7e339 |
| tap | tap | ss 1.71 V 125 °C, R/C low | ratio_max | 16 | ≤ 16 | met | 0.2 | ee7e339 |
| tap | tap | ss 1.71 V -40 °C, R/C low | ratio_min | 16 | ≥ 16 | met | 0.2 | ee7e339 |
| tap | tap | ss 1.71 V -40 °C, R/C low | ratio_max | 16 | ≤ 16 | met | 0.2 | ee7e339 |
| tap | tap | ff 1.89 V -40 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.3 | ee7e339 |
| tap | tap | ff 1.89 V -40 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.3 | ee7e339 |
| tap | tap | ff 1.71 V 125 °C, R/C high | ratio_min | 16 | ≥ 16 | met | 0.2 | ee7e339 |
| tap | tap | ff 1.71 V 125 °C, R/C high | ratio_max | 16 | ≤ 16 | met | 0.2 | ee7e339 |
| divider | divider | ss 1.71 V -40 °C, R/C high | miscounts | 0 | ≤ 0 | met | 4.1 | ee7e339 |
| divider | divider | ss 1.89 V -40 °C, R/C high | miscounts | 0 | ≤ 0 | met | 4.3 | ee7e339 |
| divider | divider | ff 1.71 V 125 °C, R/C low | miscounts | 0 | ≤ 0 | met | 4.2 | ee7e339 |
| divider | divider | ss 1.71 V 125 °C, R/C low | miscounts | 0 | ≤ 0 | met | 3.9 | ee7e339 |
| divider | divider | ss 1.71 V -40 °C, R/C low | miscounts | 0 | ≤ 0 | met | 3.6 | ee7e339 |
| divider | divider | ff 1.89 V -40 °C, R/C high | miscounts | 0 | ≤ 0 | met | 4.3 | ee7e339 |
| divider | divider | ff 1.71 V 125 °C, R/C high | miscounts | 0 | ≤ 0 | met | 3.3 | ee7e339 |
| bbpd | bbpd | ss 1.71 V -40 °C, R/C high | static_phase_error_ps | 15.95 | ≤ 80 | met | 0.3 | ee7e339 |
| bbpd | bbpd | ss 1.89 V -40 °C, R/C high | static_phase_error_ps | 10.09 | ≤ 80 | met | 0.3 | ee7e339 |
| bbpd | bbpd | ff 1.71 V 125 °C, R/C low | static_phase_error_ps | 11 | ≤ 80 | met | 0.3 | ee7e339 |
| bbpd | bbpd | ss 1.71 V 125 °C, R/C low | static_phase_error_ps | 9.833 | ≤ 80 | met | 0.4 | ee7e339 |
| bbpd | bbpd | ss 1.71 V -40 °C, R/C low | static_phase_error_ps | 15.95 | ≤ 80 | met | 0.4 | ee7e339 |
| bbpd | bbpd | ff 1.89 V -40 °C, R/C high | static_phase_error_ps | 0.7141 | ≤ 80 | met | 0.3 | ee7e339 |
| bbpd | bbpd | ff 1.71 V 125 °C, R/C high | static_phase_error_ps | 11 | ≤ 80 | met | 0.4 | ee7e339 |
| ring | ring | ss 1.71 V -40 °C, R/C high | band_overlap_min_pct | 73.11 | ≥ 20 | met | 0.7 | ee7e339 |
| ring | ring | ss 1.89 V -40 °C, R/C high | band_overlap_min_pct | 72.19 | ≥ 20 | met | 0.7 | ee7e339 |
| ring | ring | ff 1.71 V 125 °C, R/C low | band_overlap_min_pct | 79.06 | ≥ 20 | met | 0.7 | ee7e339 |
| ring | ring | ss 1.71 V 125 °C, R/C low | band_overlap_min_pct | 79.16 | ≥ 20 | met | 0.7 | ee7e339 |
| ring | ring | ss 1.71 V -40 °C, R/C low | band_overlap_min_pct | 79.2 | ≥ 20 | met | 0.6 | ee7e339 |
| ring | ring | ff 1.89 V -40 °C, R/C high | band_overlap_min_pct | 71.72 | ≥ 20 | met | 0.9 | ee7e339 |
| ring | ring | ff 1.71 V 125 °C, R/C high | band_overlap_min_pct | 73.41 | ≥ 20 | met | 0.6 | ee7e339 |
| cp | cp_match | ss 1.71 V -40 °C, R/C high | mismatch_max_pct | 3.1 | ≤ 5 | met | 0.0 | ee7e339 |
| cp | cp_match | ss 1.89 V -40 °C, R/C high | mismatch_max_pct | 3.1 | ≤ 5 | met | 0.0 | ee7e339 |
| cp | cp_match | ff 1.71 V 125 °C, R/C low | mismatch_max_pct | 1.815 | ≤ 5 | met | 0.0 | ee7e339 |
| cp | cp_match | ss 1.71 V 125 °C, R/C low | mismatch_max_pct | 1.146 | ≤ 5 | met | 0.0 | ee7e339 |
| cp | cp_match | ss 1.71 V -40 °C, R/C low | mismatch_max_pct | 3.1 | ≤ 5 | met | 0.0 | ee7e339 |
| cp | cp_match | ff 1.89 V -40 °C, R/C high | mismatch_max_pct | 3.934 | ≤ 5 | met | 0.0 | ee7e339 |
| cp | cp_match | ff 1.71 V 125 °C, R/C high | mismatch_max_pct | 1.812 | ≤ 5 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C high | vtoi_ratio | 2.064 | 1.9 to 2.1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C high | vtoi_ripple_pole_mhz | 5.678 | 5 to 10 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C high | ictl_max_v | 0.8287 | ≤ 1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.89 V -40 °C, R/C high | vtoi_ratio | 2.073 | 1.9 to 2.1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.89 V -40 °C, R/C high | vtoi_ripple_pole_mhz | 5.7 | 5 to 10 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.89 V -40 °C, R/C high | ictl_max_v | 0.8318 | ≤ 1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C low | vtoi_ratio | 2.046 | 1.9 to 2.1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C low | vtoi_ripple_pole_mhz | 8.686 | 5 to 10 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C low | ictl_max_v | 0.7722 | ≤ 1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V 125 °C, R/C low | vtoi_ratio | 2.044 | 1.9 to 2.1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V 125 °C, R/C low | vtoi_ripple_pole_mhz | 8.857 | 5 to 10 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V 125 °C, R/C low | ictl_max_v | 0.8168 | ≤ 1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C low | vtoi_ratio | 2.056 | 1.9 to 2.1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C low | vtoi_ripple_pole_mhz | 9.667 | 5 to 10 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ss 1.71 V -40 °C, R/C low | ictl_max_v | 0.8517 | ≤ 1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.89 V -40 °C, R/C high | vtoi_ratio | 2.069 | 1.9 to 2.1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.89 V -40 °C, R/C high | vtoi_ripple_pole_mhz | 5.591 | 5 to 10 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.89 V -40 °C, R/C high | ictl_max_v | 0.795 | ≤ 1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C high | vtoi_ratio | 2.053 | 1.9 to 2.1 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C high | vtoi_ripple_pole_mhz | 5.115 | 5 to 10 | met | 0.0 | ee7e339 |
| vtoi | vtoi_gain | ff 1.71 V 125 °C, R/C high | ictl_max_v | 0.7384 | ≤ 1 | met | 0.0 | ee7e339 |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C high | skew 0: up_width_ps | 261.2 | 150 to 250 | missed | 0.9 | ee7e339 |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C high | skew 0: dn_width_ps | 264.8 | 150 to 250 | missed | 0.9 | ee7e339 |
| pfd | pfd_reset | ss 1.89 V -40 °C, R/C high | skew 0: up_width_ps | 208 | 150 to 250 | met | 0.8 | ee7e339 |
| pfd | pfd_reset | ss 1.89 V -40 °C, R/C high | skew 0: dn_width_ps | 211.1 | 150 to 250 | met | 0.8 | ee7e339 |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C low | skew 0: up_width_ps | 182 | 150 to 250 | met | 0.9 | ee7e339 |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C low | skew 0: dn_width_ps | 184.7 | 150 to 250 | met | 0.9 | ee7e339 |
| pfd | pfd_reset | ss 1.71 V 125 °C, R/C low | skew 0: up_width_ps | 246.8 | 150 to 250 | met | 0.9 | ee7e339 |
| pfd | pfd_reset | ss 1.71 V 125 °C, R/C low | skew 0: dn_width_ps | 249.8 | 150 to 250 | met | 0.9 | ee7e339 |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C low | skew 0: up_width_ps | 261.2 | 150 to 250 | missed | 1.1 | ee7e339 |
| pfd | pfd_reset | ss 1.71 V -40 °C, R/C low | skew 0: dn_width_ps | 264.8 | 150 to 250 | missed | 1.1 | ee7e339 |
| pfd | pfd_reset | ff 1.89 V -40 °C, R/C high | skew 0: up_width_ps | 154.3 | 150 to 250 | met | 1.1 | ee7e339 |
| pfd | pfd_reset | ff 1.89 V -40 °C, R/C high | skew 0: dn_width_ps | 157.2 | 150 to 250 | met | 1.1 | ee7e339 |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C high | skew 0: up_width_ps | 182 | 150 to 250 | met | 1.3 | ee7e339 |
| pfd | pfd_reset | ff 1.71 V 125 °C, R/C high | skew 0: dn_width_ps | 184.7 | 150 to 250 | met | 1.3 | ee7e339 |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C high | dac_dnl_lsb | 0.1187 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C high | dac_dnl_headroom_lsb | 0.1205 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C high | ictl_max_v | 0.8422 | ≤ 1 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.89 V -40 °C, R/C high | dac_dnl_lsb | 0.1024 | ≤ 0.5 | met | 0.3 | ee7e339 |
| dac | dac_dnl | ss 1.89 V -40 °C, R/C high | dac_dnl_headroom_lsb | 0.09525 | ≤ 0.5 | met | 0.3 | ee7e339 |
| dac | dac_dnl | ss 1.89 V -40 °C, R/C high | ictl_max_v | 0.8429 | ≤ 1 | met | 0.3 | ee7e339 |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C low | dac_dnl_lsb | 0.1061 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C low | dac_dnl_headroom_lsb | 0.08906 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C low | ictl_max_v | 0.7602 | ≤ 1 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V 125 °C, R/C low | dac_dnl_lsb | 0.1609 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V 125 °C, R/C low | dac_dnl_headroom_lsb | 0.1498 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V 125 °C, R/C low | ictl_max_v | 0.8009 | ≤ 1 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C low | dac_dnl_lsb | 0.1384 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C low | dac_dnl_headroom_lsb | 0.1407 | ≤ 0.5 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ss 1.71 V -40 °C, R/C low | ictl_max_v | 0.8474 | ≤ 1 | met | 0.2 | ee7e339 |
| dac | dac_dnl | ff 1.89 V -40 °C, R/C high | dac_dnl_lsb | 0.07438 | ≤ 0.5 | met | 0.7 | ee7e339 |
| dac | dac_dnl | ff 1.89 V -40 °C, R/C high | dac_dnl_headroom_lsb | 0.06288 | ≤ 0.5 | met | 0.7 | ee7e339 |
| dac | dac_dnl | ff 1.89 V -40 °C, R/C high | ictl_max_v | 0.8071 | ≤ 1 | met | 0.7 | ee7e339 |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C high | dac_dnl_lsb | 0.09737 | ≤ 0.5 | met | 0.3 | ee7e339 |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C high | dac_dnl_headroom_lsb | 0.07299 | ≤ 0.5 | met | 0.3 | ee7e339 |
| dac | dac_dnl | ff 1.71 V 125 °C, R/C high | ictl_max_v | 0.7506 | ≤ 1 | met | 0.3 | ee7e339 |
| bias | bias_start | ss 1.71 V -40 °C, R/C high | start_us | 2.143 | printed | met | 0.2 | ee7e339 |
| bias | bias_start | ss 1.89 V -40 °C, R/C high | start_us | 1.97 | printed | met | 0.1 | ee7e339 |
| bias | bias_start | ff 1.71 V 125 °C, R/C low | start_us | 1.926 | printed | met | 0.1 | ee7e339 |
| bias | bias_start | ss 1.71 V 125 °C, R/C low | start_us | 2.096 | printed | met | 0.1 | ee7e339 |
| bias | bias_start | ss 1.71 V -40 °C, R/C low | start_us | 2.045 | printed | met | 0.1 | ee7e339 |
| bias | bias_start | ff 1.89 V -40 °C, R/C high | start_us | 1.855 | printed | met | 0.1 | ee7e339 |
| bias | bias_start | ff 1.71 V 125 °C, R/C high | start_us | 2.022 | printed | met | 0.2 | ee7e339 |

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

- pfd at ss 1.71 V -40 °C, R/C high: skew 0: up_width_ps = 261.2 (limit 150 to 250)
- pfd at ss 1.71 V -40 °C, R/C high: skew 0: dn_width_ps = 264.8 (limit 150 to 250)
- pfd at ss 1.71 V -40 °C, R/C low: skew 0: up_width_ps = 261.2 (limit 150 to 250)
- pfd at ss 1.71 V -40 °C, R/C low: skew 0: dn_width_ps = 264.8 (limit 150 to 250)
