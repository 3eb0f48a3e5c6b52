# Crossings

Written by crossings/run.py (`make crossings`), which runs each block's shortest bench once
at the crossings of the ranges, on the schematic and without mismatch samples. Rows held to
tt alone are judged here too and may read missed. Do not edit by hand.

The rows of divider, duty, lock_window, prescaler, pump, startup, vhold were not run this time and are kept from make crossings of c574922, on the linear DAC.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_cold | ss, 1.71 V, -40 C, high R and C |
| ff_hot_low | ff, 1.71 V, 125 C, low R and C |
| ss_low_rc | ss, 1.71 V, 125 C, low R and C |
| ff_high_rc | ff, 1.89 V, -40 C, high R and C |
| ss_cold_low_rc | ss, 1.71 V, -40 C, low R and C |

| Bench | Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| ring | ss_cold | ring_low | 473.18 MHz | at most 600 | met |
| ring | ss_cold | ring_high | 1445.3 MHz | at least 950 | met |
| ring | ss_cold | band_overlap | 41.45 % | at least 10 | met |
| ring | ss_cold | ring_high_margin | 1445.3 MHz | at least 1092.5 | met |
| ring | ff_hot_low | ring_low | 491.84 MHz | at most 600 | met |
| ring | ff_hot_low | ring_high | 1412.9 MHz | at least 950 | met |
| ring | ff_hot_low | band_overlap | 34.594 % | at least 10 | met |
| ring | ff_hot_low | ring_high_margin | 1412.9 MHz | at least 1092.5 | met |
| ring | ss_low_rc | ring_low | 541.36 MHz | at most 600 | met |
| ring | ss_low_rc | ring_high | 1329.9 MHz | at least 950 | met |
| ring | ss_low_rc | band_overlap | 33.935 % | at least 10 | met |
| ring | ss_low_rc | ring_high_margin | 1329.9 MHz | at least 1092.5 | met |
| ring | ff_high_rc | ring_low | 259.26 MHz | at most 600 | met |
| ring | ff_high_rc | ring_high | 1570 MHz | at least 950 | met |
| ring | ff_high_rc | band_overlap | 55.1 % | at least 10 | met |
| ring | ff_high_rc | ring_high_margin | 1570 MHz | at least 1092.5 | met |
| ring | ss_cold_low_rc | ring_low | 612.16 MHz | at most 600 | missed |
| ring | ss_cold_low_rc | ring_high | 1664.2 MHz | at least 950 | met |
| ring | ss_cold_low_rc | band_overlap | 40.313 % | at least 10 | met |
| ring | ss_cold_low_rc | ring_high_margin | 1664.2 MHz | at least 1092.5 | met |
| ring_temperature | ss_cold | ring_temperature_margin | -104.37 mV | at least 0 | missed |
| ring_temperature | ff_hot_low | ring_temperature_margin | 94.282 mV | at least 0 | met |
| ring_temperature | ss_low_rc | ring_temperature_margin | -84.468 mV | at least 0 | missed |
| ring_temperature | ss_cold_low_rc | ring_temperature_margin | -84.468 mV | at least 0 | missed |
| prescaler | ss_cold | prescaler_speed | 1700 MHz | at least 1050 | met |
| prescaler | ss_cold | prescaler_current | 56.37 uA | at most 300 | met |
| prescaler | ss_cold | prescaler_current_corners | 56.37 uA | no limit | measured |
| prescaler | ff_hot_low | prescaler_speed | 2000 MHz | at least 1050 | met |
| prescaler | ff_hot_low | prescaler_current | 70.72 uA | at most 300 | met |
| prescaler | ff_hot_low | prescaler_current_corners | 70.72 uA | no limit | measured |
| prescaler | ss_low_rc | prescaler_speed | 2100 MHz | at least 1050 | met |
| prescaler | ss_low_rc | prescaler_current | 78.78 uA | at most 300 | met |
| prescaler | ss_low_rc | prescaler_current_corners | 78.78 uA | no limit | measured |
| prescaler | ff_high_rc | prescaler_speed | 1900 MHz | at least 1050 | met |
| prescaler | ff_high_rc | prescaler_current | 54.06 uA | at most 300 | met |
| prescaler | ff_high_rc | prescaler_current_corners | 54.06 uA | no limit | measured |
| prescaler | ss_cold_low_rc | prescaler_speed | 1800 MHz | at least 1050 | met |
| prescaler | ss_cold_low_rc | prescaler_current | 60.28 uA | at most 300 | met |
| prescaler | ss_cold_low_rc | prescaler_current_corners | 60.28 uA | no limit | measured |
| divider | ss_cold | swallow | 0 | at most 0 | met |
| divider | ff_hot_low | swallow | 0 | at most 0 | met |
| divider | ss_low_rc | swallow | 0 | at most 0 | met |
| divider | ff_high_rc | swallow | 1 | at most 0 | missed |
| divider | ss_cold_low_rc | swallow | 5 | at most 0 | missed |
| duty | ss_cold | duty_cycle | 50.1759 % | at least 48.5, at most 51.5 | met |
| duty | ff_high_rc | duty_cycle | 49.8167 % | at least 48.5, at most 51.5 | met |
| pump | ss_cold | reference_spur | -79.03 dBc | at most -35 | met |
| pump | ss_cold | pump_lock_offset | -1.81576 ps | at least -15, at most 15 | met |
| pump | ff_hot_low | reference_spur | -96.66 dBc | at most -35 | met |
| pump | ff_hot_low | pump_lock_offset | 0.0803143 ps | at least -15, at most 15 | met |
| pump | ss_low_rc | reference_spur | -91.53 dBc | at most -35 | met |
| pump | ss_low_rc | pump_lock_offset | 3.25899 ps | at least -15, at most 15 | met |
| pump | ff_high_rc | reference_spur | -84.91 dBc | at most -35 | met |
| pump | ff_high_rc | pump_lock_offset | -7.42399 ps | at least -15, at most 15 | met |
| pump | ss_cold_low_rc | reference_spur | -77.4 dBc | at most -35 | met |
| pump | ss_cold_low_rc | pump_lock_offset | 1.9963 ps | at least -15, at most 15 | met |
| lock_window | ss_cold | lock_window_threshold_late | 1285 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold | lock_window_threshold_early | 1215 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ff_hot_low | lock_window_threshold_late | 974 ps | at least 300, at most 2000 | met |
| lock_window | ff_hot_low | lock_window_threshold_early | 926 ps | at least 300, at most 2000 | met |
| lock_window | ff_hot_low | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ss_low_rc | lock_window_threshold_late | 1179 ps | at least 300, at most 2000 | met |
| lock_window | ss_low_rc | lock_window_threshold_early | 1021 ps | at least 300, at most 2000 | met |
| lock_window | ss_low_rc | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ff_high_rc | lock_window_threshold_late | 671 ps | at least 300, at most 2000 | met |
| lock_window | ff_high_rc | lock_window_threshold_early | 629 ps | at least 300, at most 2000 | met |
| lock_window | ff_high_rc | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ss_cold_low_rc | lock_window_threshold_late | 1285 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold_low_rc | lock_window_threshold_early | 1215 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold_low_rc | lock_window_false_flags | 0 | at most 0 | met |
| vhold | ss_cold | vhold_bottom | -21.53 mV | at least -25, at most 25 | met |
| vhold | ss_cold | vhold_middle | -0.15 mV | at least -5, at most 5 | met |
| vhold | ss_cold | vhold_top | 24.52 mV | at least -25, at most 25 | met |
| vhold | ss_cold | vhold_settling | 6.1 reference cycles | at most 8 | met |
| vhold | ff_hot_low | vhold_bottom | -21.33 mV | at least -25, at most 25 | met |
| vhold | ff_hot_low | vhold_middle | 0.25 mV | at least -5, at most 5 | met |
| vhold | ff_hot_low | vhold_top | 21.57 mV | at least -25, at most 25 | met |
| vhold | ff_hot_low | vhold_settling | 4.01 reference cycles | at most 8 | met |
| vhold | ss_low_rc | vhold_bottom | -21.73 mV | at least -25, at most 25 | met |
| vhold | ss_low_rc | vhold_middle | 0.5 mV | at least -5, at most 5 | met |
| vhold | ss_low_rc | vhold_top | 22.58 mV | at least -25, at most 25 | met |
| vhold | ss_low_rc | vhold_settling | 4.41 reference cycles | at most 8 | met |
| vhold | ff_high_rc | vhold_bottom | 23.75 mV | at least -25, at most 25 | met |
| vhold | ff_high_rc | vhold_middle | -0.1 mV | at least -5, at most 5 | met |
| vhold | ff_high_rc | vhold_top | -22.44 mV | at least -25, at most 25 | met |
| vhold | ff_high_rc | vhold_settling | 4.73 reference cycles | at most 8 | met |
| vhold | ss_cold_low_rc | vhold_bottom | -21.32 mV | at least -25, at most 25 | met |
| vhold | ss_cold_low_rc | vhold_middle | -0.15 mV | at least -5, at most 5 | met |
| vhold | ss_cold_low_rc | vhold_top | 25.57 mV | at least -25, at most 25 | missed |
| vhold | ss_cold_low_rc | vhold_settling | 5.16 reference cycles | at most 8 | met |
| startup | ss_cold | startup_settle | 629.8 ns | at most 1000 | met |
| startup | ss_cold | startup_settle_ss_cold (at -40 C) | 629.8 ns | at most 1000 | met |
| startup | ff_hot_low | startup_settle | 547 ns | at most 1000 | met |
| startup | ff_hot_low | startup_settle_ss_cold (at -40 C) | 543 ns | at most 1000 | met |
| startup | ss_low_rc | startup_settle | 548.2 ns | at most 1000 | met |
| startup | ss_low_rc | startup_settle_ss_cold (at -40 C) | 544.9 ns | at most 1000 | met |
| startup | ff_high_rc | startup_settle | 623.8 ns | at most 1000 | met |
| startup | ff_high_rc | startup_settle_ss_cold (at -40 C) | 623.8 ns | at most 1000 | met |
| startup | ss_cold_low_rc | startup_settle | 544.9 ns | at most 1000 | met |
| startup | ss_cold_low_rc | startup_settle_ss_cold (at -40 C) | 544.9 ns | at most 1000 | met |

## Benches that did not finish

| Bench | Crossing | Error |
|---|---|---|
| ring_temperature | ff_high_rc | ring_temperature_margin: 1 of 1 runs gave no value: at ff_high_rc, the post of bench ring_temperature exited with 1: measure.ring_temperature: -40 C band 0 point 0: no oscillation was measured; see /work/runs/cross1/ring_temperature-ff_high_rc/spec/ring_temperature/ff_high_rc/post.log |
| duty | ff_hot_low | duty_cycle: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: no band and vctrl within 1.5% of 600 MHz after 8 runs, last 6.35873E+08 Hz; see build/crossings/duty-ff_hot_low/spec/duty/ff_hot_low/run.log |
| duty | ss_low_rc | duty_cycle: 1 of 1 runs gave no value: at ss_low_rc, ngspice: Error: no band and vctrl within 1.5% of 600 MHz after 8 runs, last 7.15997E+08 Hz; see build/crossings/duty-ss_low_rc/spec/duty/ss_low_rc/run.log |
| duty | ss_cold_low_rc | duty_cycle: 1 of 1 runs gave no value: at ss_cold_low_rc, ngspice: Error: no band and vctrl within 1.5% of 600 MHz after 8 runs, last 7.28072E+08 Hz; see build/crossings/duty-ss_cold_low_rc/spec/duty/ss_cold_low_rc/run.log |
