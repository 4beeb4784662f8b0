# Loop filter

The filter is a series R1 and C1 from vctrl to vss with C2 in parallel. The junction of R1 and C1 is the node `zero`, which the loop bench presets with `.ic`.

| Element | Value at typical | Spread |
|---|---|---|
| R1 | 15 kΩ | rscale |
| C1 | 4.4 pF | cscale |
| C2 | 0.11 pF | cscale |

## Preset

While preset is high, two transmission gates connect both vctrl and `zero` to a 10 kΩ and 10 kΩ divider from vdd to vss. The divider is switched by its own PMOS and NMOS, so it draws about 30 µA only while preset is high. When preset is low, the divider's middle node floats and the gates leak only into it.

You can run the testbench with `signoff sim signoff/crissa.toml loopfilter_tb --corner tt`. It starts from empty capacitors, holds preset high for 1 µs and then releases it. The figures below come from that bench on the schematic, with the first filter (10 kΩ, 10 pF, 0.25 pF). The loop was since widened by 1.5 with R1 times 1.5 and both capacitors over 1.5 squared (the model notes, Bandwidth), and the bench was not run again on the new values.

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_preset_v (V) | 0.3519 | 0.3320 | 0.3711 |
| preset_error_mv (from vdd/2) | 1.93 | -0.46 | 3.58 |
| settle_300ns_mv (left 0.3 µs after start) | 3.16 | 14.1 | 0.20 |
| preset_current_ua | 30.5 | 23.3 | 40.7 |
| release_step_mv | 0.001 | 0.027 | -0.007 |
| drift_100ns_mv | 0.0001 | 0.019 | -0.0003 |
| off_current_ua | 0.0006 | 0.012 | 0.0001 |

Note that a preset from 0 V takes about 0.6 µs to come within 1 mV at ss, because the switches are weakest there. The band search must therefore start once preset has been high for that long after power-up.

## Failures met

### Floating divider node leaked into vctrl when hot
The first divider switches were wide LVT devices. At ss and at ff with 125 °C their off-state leakage pulled the floating middle node to about 0.6 V, and the off transmission gates then leaked 20 nA into vctrl, which would cost about 1 ps of static phase error. The divider switches are now narrower RVT devices, and the leakage into vctrl is under 3.5 nA at 125 °C.

### Slow preset through R1
With the preset switch on vctrl alone, C1 charged through R1, and vctrl was still 6% low after 0.5 µs. A second transmission gate now drives `zero` directly.

### Divider level shifted by its switches
With 5 kΩ resistors the on-resistance of the divider switches moved the preset level by up to 12 mV over corners. The resistors are 10 kΩ, and the level stays within 3.6 mV of vdd/2 at every corner.
