# Crossings

Written by crossings/run.py (`make crossings`), which runs each block's shortest bench once
at the crossings of the ranges, on the schematic and without mismatch samples. Rows held to
tt alone are judged here too and may read missed. Do not edit by hand.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_cold | ss, 1.71 V, -40 C, high R and C |
| ff_hot_low | ff, 1.71 V, 125 C, low R and C |
| ss_low_rc | ss, 1.71 V, 125 C, low R and C |
| ff_high_rc | ff, 1.89 V, -40 C, high R and C |
| ss_cold_low_rc | ss, 1.71 V, -40 C, low R and C |

| Bench | Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| ring | ss_cold | ring_low | 434.43 MHz | at most 600 | met |
| ring | ss_cold | ring_high | 1462.4 MHz | at least 950 | met |
| ring | ss_cold | band_overlap | 40.303 % | at least 10 | met |
| ring | ss_cold | ring_high_margin | 1462.4 MHz | at least 1092.5 | met |
| ring | ff_hot_low | ring_low | 466.89 MHz | at most 600 | met |
| ring | ff_hot_low | ring_high | 1394.9 MHz | at least 950 | met |
| ring | ff_hot_low | band_overlap | 36.579 % | at least 10 | met |
| ring | ff_hot_low | ring_high_margin | 1394.9 MHz | at least 1092.5 | met |
| ring | ss_low_rc | ring_low | 573.74 MHz | at most 600 | met |
| ring | ss_low_rc | ring_high | 1321.7 MHz | at least 950 | met |
| ring | ss_low_rc | band_overlap | 37.614 % | at least 10 | met |
| ring | ss_low_rc | ring_high_margin | 1321.7 MHz | at least 1092.5 | met |
| ring | ff_high_rc | ring_low | 233.84 MHz | at most 600 | met |
| ring | ff_high_rc | ring_high | 1583.7 MHz | at least 950 | met |
| ring | ff_high_rc | band_overlap | 54.5 % | at least 10 | met |
| ring | ff_high_rc | ring_high_margin | 1583.7 MHz | at least 1092.5 | met |
| ring | ss_cold_low_rc | ring_low | 591.47 MHz | at most 600 | met |
| ring | ss_cold_low_rc | ring_high | 1678.4 MHz | at least 950 | met |
| ring | ss_cold_low_rc | band_overlap | 39.076 % | at least 10 | met |
| ring | ss_cold_low_rc | ring_high_margin | 1678.4 MHz | at least 1092.5 | met |
| ring_temperature | ss_cold | ring_temperature_margin | 51.13 mV | at least 0 | met |
| ring_temperature | ff_hot_low | ring_temperature_margin | 289.26 mV | at least 0 | met |
| ring_temperature | ss_low_rc | ring_temperature_margin | -25.653 mV | at least 0 | missed |
| ring_temperature | ff_high_rc | ring_temperature_margin | 18.751 mV | at least 0 | met |
| ring_temperature | ss_cold_low_rc | ring_temperature_margin | -25.653 mV | at least 0 | missed |
| prescaler | ss_cold | prescaler_speed | 1800 MHz | at least 1050 | met |
| prescaler | ss_cold | prescaler_current | 53.69 uA | at most 300 | met |
| prescaler | ss_cold | prescaler_current_corners | 53.69 uA | no limit | measured |
| prescaler | ff_hot_low | prescaler_speed | 2200 MHz | at least 1050 | met |
| prescaler | ff_hot_low | prescaler_current | 64.45 uA | at most 300 | met |
| prescaler | ff_hot_low | prescaler_current_corners | 64.45 uA | no limit | measured |
| prescaler | ss_low_rc | prescaler_speed | 2200 MHz | at least 1050 | met |
| prescaler | ss_low_rc | prescaler_current | 71.71 uA | at most 300 | met |
| prescaler | ss_low_rc | prescaler_current_corners | 71.71 uA | no limit | measured |
| prescaler | ff_high_rc | prescaler_speed | 2100 MHz | at least 1050 | met |
| prescaler | ff_high_rc | prescaler_current | 52.76 uA | at most 300 | met |
| prescaler | ff_high_rc | prescaler_current_corners | 52.76 uA | no limit | measured |
| prescaler | ss_cold_low_rc | prescaler_speed | 1800 MHz | at least 1050 | met |
| prescaler | ss_cold_low_rc | prescaler_current | 57.16 uA | at most 300 | met |
| prescaler | ss_cold_low_rc | prescaler_current_corners | 57.16 uA | no limit | measured |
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
| duty | ss_cold | duty_cycle | 49.947 % | at least 48.5, at most 51.5 | met |
| duty | ff_hot_low | duty_cycle | 50.0335 % | at least 48.5, at most 51.5 | met |
| duty | ss_low_rc | duty_cycle | 49.9043 % | at least 48.5, at most 51.5 | met |
| duty | ff_high_rc | duty_cycle | 49.7153 % | at least 48.5, at most 51.5 | met |
| duty | ss_cold_low_rc | duty_cycle | 49.9707 % | at least 48.5, at most 51.5 | met |
| pump | ss_cold | reference_spur | -77.71 dBc | at most -35 | met |
| pump | ss_cold | pump_lock_offset | -0.892871 ps | at least -15, at most 15 | met |
| pump | ff_hot_low | reference_spur | -83.46 dBc | at most -35 | met |
| pump | ff_hot_low | pump_lock_offset | -0.362931 ps | at least -15, at most 15 | met |
| pump | ss_low_rc | reference_spur | -77.7 dBc | at most -35 | met |
| pump | ss_low_rc | pump_lock_offset | 2.94763 ps | at least -15, at most 15 | met |
| pump | ff_high_rc | reference_spur | -84.72 dBc | at most -35 | met |
| pump | ff_high_rc | pump_lock_offset | -6.91182 ps | at least -15, at most 15 | met |
| pump | ss_cold_low_rc | reference_spur | -73.14 dBc | at most -35 | met |
| pump | ss_cold_low_rc | pump_lock_offset | 2.06067 ps | at least -15, at most 15 | met |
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
| vhold | ss_cold | vhold_bottom | -0.83 mV | at least -25, at most 25 | met |
| vhold | ss_cold | vhold_middle | 0.11 mV | at least -5, at most 5 | met |
| vhold | ss_cold | vhold_top | 5.93 mV | at least -25, at most 25 | met |
| vhold | ss_cold | vhold_settling | 5.84 reference cycles | at most 8 | met |
| vhold | ff_hot_low | vhold_bottom | -1.57 mV | at least -25, at most 25 | met |
| vhold | ff_hot_low | vhold_middle | 0.2 mV | at least -5, at most 5 | met |
| vhold | ff_hot_low | vhold_top | 3.34 mV | at least -25, at most 25 | met |
| vhold | ff_hot_low | vhold_settling | 4.1 reference cycles | at most 8 | met |
| vhold | ss_low_rc | vhold_bottom | -1.67 mV | at least -25, at most 25 | met |
| vhold | ss_low_rc | vhold_middle | 0.39 mV | at least -5, at most 5 | met |
| vhold | ss_low_rc | vhold_top | 3.88 mV | at least -25, at most 25 | met |
| vhold | ss_low_rc | vhold_settling | 4.49 reference cycles | at most 8 | met |
| vhold | ff_high_rc | vhold_bottom | 0.46 mV | at least -25, at most 25 | met |
| vhold | ff_high_rc | vhold_middle | -0.2 mV | at least -5, at most 5 | met |
| vhold | ff_high_rc | vhold_top | 4.12 mV | at least -25, at most 25 | met |
| vhold | ff_high_rc | vhold_settling | 4.75 reference cycles | at most 8 | met |
| vhold | ss_cold_low_rc | vhold_bottom | -0.61 mV | at least -25, at most 25 | met |
| vhold | ss_cold_low_rc | vhold_middle | -0.16 mV | at least -5, at most 5 | met |
| vhold | ss_cold_low_rc | vhold_top | 6.77 mV | at least -25, at most 25 | met |
| vhold | ss_cold_low_rc | vhold_settling | 5.11 reference cycles | at most 8 | met |
| startup | ss_cold | startup_settle | 627.6 ns | at most 1000 | met |
| startup | ss_cold | startup_stuck | 0 | at most 0 | met |
| startup | ss_cold | startup_settle_ss_cold (at -40 C) | 627.6 ns | at most 1000 | met |
| startup | ff_hot_low | startup_settle | 546.6 ns | at most 1000 | met |
| startup | ff_hot_low | startup_stuck | 0 | at most 0 | met |
| startup | ff_hot_low | startup_settle_ss_cold (at -40 C) | 543.5 ns | at most 1000 | met |
| startup | ss_low_rc | startup_settle | 548 ns | at most 1000 | met |
| startup | ss_low_rc | startup_stuck | 0 | at most 0 | met |
| startup | ss_low_rc | startup_settle_ss_cold (at -40 C) | 547.5 ns | at most 1000 | met |
| startup | ff_high_rc | startup_settle | 624.4 ns | at most 1000 | met |
| startup | ff_high_rc | startup_stuck | 0 | at most 0 | met |
| startup | ff_high_rc | startup_settle_ss_cold (at -40 C) | 624.4 ns | at most 1000 | met |
| startup | ss_cold_low_rc | startup_settle | 547.5 ns | at most 1000 | met |
| startup | ss_cold_low_rc | startup_stuck | 0 | at most 0 | met |
| startup | ss_cold_low_rc | startup_settle_ss_cold (at -40 C) | 547.5 ns | at most 1000 | met |

## Benches that did not finish

None.
