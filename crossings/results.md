# Crossings

Written by crossings/run.py (`make crossings`), which runs each block's shortest bench once
at the crossings of the ranges, on the schematic and without mismatch samples. Rows held to
tt alone are judged here too and may read missed. Do not edit by hand.

The rows of duty, lock_window, pump, ring, ring_temperature, startup were not run this time and are kept from make crossings of 5e40b09, the ring's rows of b77a199.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_cold | ss, 1.71 V, -40 C, high R and C |
| ff_hot_low | ff, 1.71 V, 125 C, low R and C |
| ss_low_rc | ss, 1.71 V, 125 C, low R and C |
| ff_high_rc | ff, 1.89 V, -40 C, high R and C |
| ss_cold_low_rc | ss, 1.71 V, -40 C, low R and C |

| Bench | Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| vhold | ss_cold | vhold_bottom | -0.81 mV | at least -25, at most 25 | met |
| vhold | ss_cold | vhold_middle | -0.08 mV | at least -5, at most 5 | met |
| vhold | ss_cold | vhold_top | 5.91 mV | at least -25, at most 25 | met |
| vhold | ss_cold | vhold_settling | 5.98 reference cycles | at most 8 | met |
| vhold | ff_hot_low | vhold_bottom | -1.63 mV | at least -25, at most 25 | met |
| vhold | ff_hot_low | vhold_middle | 0.19 mV | at least -5, at most 5 | met |
| vhold | ff_hot_low | vhold_top | 3.36 mV | at least -25, at most 25 | met |
| vhold | ff_hot_low | vhold_settling | 3.99 reference cycles | at most 8 | met |
| vhold | ss_low_rc | vhold_bottom | -1.76 mV | at least -25, at most 25 | met |
| vhold | ss_low_rc | vhold_middle | 0.41 mV | at least -5, at most 5 | met |
| vhold | ss_low_rc | vhold_top | 3.94 mV | at least -25, at most 25 | met |
| vhold | ss_low_rc | vhold_settling | 4.42 reference cycles | at most 8 | met |
| vhold | ff_high_rc | vhold_bottom | 0.47 mV | at least -25, at most 25 | met |
| vhold | ff_high_rc | vhold_middle | -0.17 mV | at least -5, at most 5 | met |
| vhold | ff_high_rc | vhold_top | 4.13 mV | at least -25, at most 25 | met |
| vhold | ff_high_rc | vhold_settling | 4.79 reference cycles | at most 8 | met |
| vhold | ss_cold_low_rc | vhold_bottom | -0.59 mV | at least -25, at most 25 | met |
| vhold | ss_cold_low_rc | vhold_middle | -0.18 mV | at least -5, at most 5 | met |
| vhold | ss_cold_low_rc | vhold_top | 6.81 mV | at least -25, at most 25 | met |
| vhold | ss_cold_low_rc | vhold_settling | 5.18 reference cycles | at most 8 | met |
| divider | ss_cold | swallow | 0 | at most 0 | met |
| divider | ss_cold | swallow_ss_cold (at -40 C) | 0 | at most 0 | met |
| divider | ff_hot_low | swallow | 0 | at most 0 | met |
| divider | ff_hot_low | swallow_ss_cold (at -40 C) | 0 | at most 0 | met |
| divider | ss_low_rc | swallow | 0 | at most 0 | met |
| divider | ss_low_rc | swallow_ss_cold (at -40 C) | 0 | at most 0 | met |
| divider | ff_high_rc | swallow | 0 | at most 0 | met |
| divider | ff_high_rc | swallow_ss_cold (at -40 C) | 0 | at most 0 | met |
| divider | ss_cold_low_rc | swallow | 0 | at most 0 | met |
| divider | ss_cold_low_rc | swallow_ss_cold (at -40 C) | 0 | at most 0 | met |
| prescaler | ss_cold | prescaler_speed | 1800 MHz | at least 1050 | met |
| prescaler | ss_cold | prescaler_current | 53.06 uA | at most 300 | met |
| prescaler | ss_cold | prescaler_current_corners | 53.06 uA | no limit | measured |
| prescaler | ff_hot_low | prescaler_speed | 2300 MHz | at least 1050 | met |
| prescaler | ff_hot_low | prescaler_current | 67.65 uA | at most 300 | met |
| prescaler | ff_hot_low | prescaler_current_corners | 67.65 uA | no limit | measured |
| prescaler | ss_low_rc | prescaler_speed | 2200 MHz | at least 1050 | met |
| prescaler | ss_low_rc | prescaler_current | 73.87 uA | at most 300 | met |
| prescaler | ss_low_rc | prescaler_current_corners | 73.87 uA | no limit | measured |
| prescaler | ff_high_rc | prescaler_speed | 2100 MHz | at least 1050 | met |
| prescaler | ff_high_rc | prescaler_current | 52.17 uA | at most 300 | met |
| prescaler | ff_high_rc | prescaler_current_corners | 52.17 uA | no limit | measured |
| prescaler | ss_cold_low_rc | prescaler_speed | 1800 MHz | at least 1050 | met |
| prescaler | ss_cold_low_rc | prescaler_current | 56.84 uA | at most 300 | met |
| prescaler | ss_cold_low_rc | prescaler_current_corners | 56.84 uA | no limit | measured |
| ring | ss_cold | ring_low | 473.25 MHz | at most 600 | met |
| ring | ss_cold | ring_high | 1445.3 MHz | at least 950 | met |
| ring | ss_cold | band_overlap | 41.46 % | at least 10 | met |
| ring | ss_cold | ring_high_margin | 1445.3 MHz | at least 1092.5 | met |
| ring | ff_hot_low | ring_low | 492.14 MHz | at most 600 | met |
| ring | ff_hot_low | ring_high | 1412.9 MHz | at least 950 | met |
| ring | ff_hot_low | band_overlap | 34.617 % | at least 10 | met |
| ring | ff_hot_low | ring_high_margin | 1412.9 MHz | at least 1092.5 | met |
| ring | ss_low_rc | ring_low | 541.52 MHz | at most 600 | met |
| ring | ss_low_rc | ring_high | 1330 MHz | at least 950 | met |
| ring | ss_low_rc | band_overlap | 33.963 % | at least 10 | met |
| ring | ss_low_rc | ring_high_margin | 1330 MHz | at least 1092.5 | met |
| ring | ff_high_rc | ring_low | 259.27 MHz | at most 600 | met |
| ring | ff_high_rc | ring_high | 1570 MHz | at least 950 | met |
| ring | ff_high_rc | band_overlap | 55.078 % | at least 10 | met |
| ring | ff_high_rc | ring_high_margin | 1570 MHz | at least 1092.5 | met |
| ring_temperature | ss_cold | ring_temperature_margin | -107.79 mV | at least 0 | missed |
| ring_temperature | ff_hot_low | ring_temperature_margin | 90.855 mV | at least 0 | met |
| ring_temperature | ss_low_rc | ring_temperature_margin | -88.563 mV | at least 0 | missed |
| ring_temperature | ff_high_rc | ring_temperature_margin | 130.81 mV | at least 0 | met |
| ring_temperature | ss_cold_low_rc | ring_temperature_margin | -88.563 mV | at least 0 | missed |
| duty | ss_cold | duty_cycle | 49.9492 % | at least 48.5, at most 51.5 | met |
| duty | ff_hot_low | duty_cycle | 50.0328 % | at least 48.5, at most 51.5 | met |
| duty | ss_low_rc | duty_cycle | 49.9051 % | at least 48.5, at most 51.5 | met |
| duty | ff_high_rc | duty_cycle | 49.7223 % | at least 48.5, at most 51.5 | met |
| pump | ss_cold | reference_spur | -81.48 dBc | at most -35 | met |
| pump | ss_cold | pump_lock_offset | 34.3911 ps | at least -15, at most 15 | missed |
| pump | ff_hot_low | reference_spur | -82.84 dBc | at most -35 | met |
| pump | ff_hot_low | pump_lock_offset | 0.260728 ps | at least -15, at most 15 | met |
| pump | ss_low_rc | reference_spur | -77.19 dBc | at most -35 | met |
| pump | ss_low_rc | pump_lock_offset | 2.80529 ps | at least -15, at most 15 | met |
| pump | ff_high_rc | reference_spur | -84.99 dBc | at most -35 | met |
| pump | ff_high_rc | pump_lock_offset | -7.41648 ps | at least -15, at most 15 | met |
| pump | ss_cold_low_rc | reference_spur | -76.84 dBc | at most -35 | met |
| pump | ss_cold_low_rc | pump_lock_offset | 2.22898 ps | at least -15, at most 15 | met |
| lock_window | ss_cold | lock_window_threshold_late | 1486 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold | lock_window_threshold_early | 1414 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ff_hot_low | lock_window_threshold_late | 1075 ps | at least 300, at most 2000 | met |
| lock_window | ff_hot_low | lock_window_threshold_early | 1025 ps | at least 300, at most 2000 | met |
| lock_window | ff_hot_low | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ss_low_rc | lock_window_threshold_late | 1280 ps | at least 300, at most 2000 | met |
| lock_window | ss_low_rc | lock_window_threshold_early | 1220 ps | at least 300, at most 2000 | met |
| lock_window | ss_low_rc | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ff_high_rc | lock_window_threshold_late | 771 ps | at least 300, at most 2000 | met |
| lock_window | ff_high_rc | lock_window_threshold_early | 729 ps | at least 300, at most 2000 | met |
| lock_window | ff_high_rc | lock_window_false_flags | 0 | at most 0 | met |
| lock_window | ss_cold_low_rc | lock_window_threshold_late | 1486 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold_low_rc | lock_window_threshold_early | 1414 ps | at least 300, at most 2000 | met |
| lock_window | ss_cold_low_rc | lock_window_false_flags | 0 | at most 0 | met |
| startup | ss_cold | startup_settle | 629.5 ns | at most 1000 | met |
| startup | ss_cold | startup_stuck | 0 | at most 0 | met |
| startup | ss_cold | startup_settle_ss_cold (at -40 C) | 629.5 ns | at most 1000 | met |
| startup | ff_hot_low | startup_settle | 546.4 ns | at most 1000 | met |
| startup | ff_hot_low | startup_stuck | 0 | at most 0 | met |
| startup | ff_hot_low | startup_settle_ss_cold (at -40 C) | 543.1 ns | at most 1000 | met |
| startup | ss_low_rc | startup_settle | 551.4 ns | at most 1000 | met |
| startup | ss_low_rc | startup_stuck | 0 | at most 0 | met |
| startup | ss_low_rc | startup_settle_ss_cold (at -40 C) | 548.8 ns | at most 1000 | met |
| startup | ff_high_rc | startup_settle | 623.7 ns | at most 1000 | met |
| startup | ff_high_rc | startup_stuck | 0 | at most 0 | met |
| startup | ff_high_rc | startup_settle_ss_cold (at -40 C) | 623.7 ns | at most 1000 | met |
| startup | ss_cold_low_rc | startup_settle | 548.8 ns | at most 1000 | met |
| startup | ss_cold_low_rc | startup_stuck | 0 | at most 0 | met |
| startup | ss_cold_low_rc | startup_settle_ss_cold (at -40 C) | 548.8 ns | at most 1000 | met |

## Benches that did not finish

| Bench | Crossing | Error |
|---|---|---|
| ring | ss_cold_low_rc | ring_low: 1 of 1 runs gave no value: at ss_cold_low_rc, the post of bench ring exited with 1: measure.ring: band 1 point 2: the ring draws -172.613 mW, a false operating point; see /work/runs/s19/cross-ring/ring-ss_cold_low_rc/spec/ring/ss_cold_low_rc/post.log / ring_high: 1 of 1 runs gave no value: at ss_cold_low_rc, the post of bench ring exited with 1: measure.ring: band 1 point 2: the ring draws -172.613 mW, a false operating point; see /work/runs/s19/cross-ring/ring-ss_cold_low_rc/spec/ring/ss_cold_low_rc/post.log / band_overlap: 1 of 1 runs gave no value: at ss_cold_low_rc, the post of bench ring exited with 1: measure.ring: band 1 point 2: the ring draws -172.613 mW, a false operating point; see /work/runs/s19/cross-ring/ring-ss_cold_low_rc/spec/ring/ss_cold_low_rc/post.log / ring_high_margin: 1 of 1 runs gave no value: at ss_cold_low_rc, the post of bench ring exited with 1: measure.ring: band 1 point 2: the ring draws -172.613 mW, a false operating point; see /work/runs/s19/cross-ring/ring-ss_cold_low_rc/spec/ring/ss_cold_low_rc/post.log |
| duty | ss_cold_low_rc | duty_cycle: 1 of 1 runs gave no value: at ss_cold_low_rc, ngspice: Error: no band and vctrl within 1.5% of 600 MHz after 8 runs, last 6.12479E+08 Hz; see /work/runs/s19/cross/duty-ss_cold_low_rc/spec/duty/ss_cold_low_rc/run.log |
