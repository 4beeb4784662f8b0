# Output buffer

The output buffer copies ring phase 1 (vp, vn) onto out_p and out_n, which carry 20 fF each. It has two CML stages with resistor loads and NMOS tails mirrored from the 20 µA on ib. A pre-driver (0.3 mA, 1.2 kΩ loads) gives a swing large enough to switch the output stage (about 1.45 mA, 200 Ω loads) fully. out_p follows vp.

The input is AC coupled through 25 fF onto the pre-driver gates, which are biased through 50 kΩ from a node 0.15 V below vdd. That node is set by 20 µA from the bias mirror through a 7.5 kΩ resistor. Because the bias current tracks 1/R, the drop, the pre-driver swing and the output swing (I·R) all stay nearly constant over the corners. The coupling corner is about 130 MHz, far below the 3.5 to 4.5 GHz range of the ring.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| vp, vn | input | ring phase 1, CML levels, any common mode from 0.45 to 0.6 V |
| out_p, out_n | output | differential clock into 20 fF a side |
| ib | input | 20 µA from the bias block, sunk in a 2-fin diode to vss |

## Interface

| Quantity | Value |
|---|---|
| Bias current drawn from ib | 20 µA (19.6 µA from the bias block at tt) |
| Input capacitance on the ring | 2.4 fF a side (small-signal AC at 4 GHz, tt), limit 6 fF |
| Output common mode | 0.54 V at tt, 0.50 V at ss, 0.60 V at ff |
| Supply current | 1.87 mA at tt |

## Testbench

benches/outbuf_tb.sp drives two copies of the buffer, one at 4 GHz and one at 4.5 GHz, each from its own bias block with diode loads on the other ib outputs. The inputs are differential sines at a 0.5 V common mode with 0.15 V peak-to-peak a side, the smallest swing the ring gives. Their 600 Ω source resistors stand for the ring's outputs, so they scale with rscale as the ring's load resistors do. The swing is the peak-to-peak of v(out_p)-v(out_n) over the last 2 ns of an 8 ns run, and the delay is taken between the rising zero crossings of the input and output differences. The supply current covers the buffer alone.

```
signoff sim signoff/crissa.toml outbuf_tb --corner tt
```

## Results

Every figure comes from the schematic. The tt, ss and ff columns and the two temperature and supply crossings come from `signoff sim signoff/crissa.toml outbuf_tb --corner CORNER -j 1 --out build/work/repairs/outbuf-after-NAME`, the crossings with `--at temp=-40 --at vdd=0.665` (cold, ss) and `--at temp=125 --at vdd=0.665` (hot, ff). The deck names rscale but no capacitor of its own, so signoff refuses `--at cscale` for it. The two passive crossings (sslow, ss with rscale and cscale at 0.8, and ffhigh, ff with 1.2) were therefore run in raw ngspice on a copy of signoff's own deck for ss or ff with only the `.param rscale` and `.param cscale` lines changed (runs build/work/repairs/outbuf-after-sslow-raw and outbuf-after-ffhigh-raw).

| Figure | tt | ss | ff | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|---|---|
| Swing at 4 GHz (swing_mv) | 619 mV | 592 mV | 565 mV | 545 mV | 564 mV | 429 mV | 573 mV |
| Swing at 4.5 GHz (swing_fast_mv) | 618 mV | 590 mV | 565 mV | 545 mV | 563 mV | 428 mV | 573 mV |
| Delay (delay_ps) | 11.3 ps | 12.9 ps | 9.1 ps | 13.0 ps | 8.7 ps | 7.9 ps | 13.8 ps |
| Supply current (supply_ma) | 1.87 mA | 1.69 mA | 2.06 mA | 1.31 mA | 2.60 mA | 2.14 mA | 1.38 mA |
| Bias current (bias_ua) | 19.6 µA | 19.5 µA | 20.8 µA | 13.6 µA | 29.9 µA | 25.7 µA | 13.6 µA |

With the sources fixed at 600 Ω, as the deck had them before, the swing at 4 GHz was 592.0 mV at ss and 565.4 mV at ff (raw ngspice on copies of the same decks, runs build/work/repairs/outbuf-before-ss-raw and outbuf-before-ff-raw), against 591.5 and 565.4 mV with the scaled sources. tt is unchanged (run build/work/repairs/outbuf-before-tt). The earlier figures of this table (585, 555 and 489 mV at ss, ff and ffhigh) came from an earlier bias design, whose 20 µA outputs fell to 11.3 µA at ffhigh.

The swing must be at least 300 mV differential peak-to-peak. The lowest margin is at ss with the passives at 0.8, where the bias block gives more current into smaller loads, so both pairs run at a higher current density and switch less completely. The supply current follows the bias block, so it reaches 2.6 mA where the bias gives 29.9 µA.

The jitter was not simulated in a transient. A `.noise` run at the balanced operating point (tt) gives 3.7 mV rms of differential output noise from 10 kHz to 100 GHz from the buffer and its bias, or 4.6 mV with the 600 Ω source resistors. Against the 18.8 mV/ps slope at the output crossing this is about 0.2 ps rms (0.24 ps with the source), inside the 0.3 ps share. Flicker noise in this estimate comes from the BSIM-CMG default parameters, because the ASAP7 model cards set none.

## Design failures

### First cut switched only partly

The first version had 16-fin and 40-fin pairs and 167 Ω output loads. It gave 321 mV at tt with a 0.2 V input swing and 266 mV with the smallest input at 4.5 GHz, because both pairs ran at a current density too high to steer the tail fully. The output pair was widened to 80 fins, the loads raised to 200 Ω and the output tail mirror to 190 fins (later trimmed to 170 for current).

### Pre-driver in triode at a high input common mode

With the input DC coupled, a 0.6 V common mode at ss put the pre-driver pair's drains below its gates by more than a threshold, and the swing fell to 291 mV. The input was AC coupled and biased from the 0.15 V drop below vdd, which made the swing independent of the ring's common mode.

### Low swing at ss with fast passives

At ss with rscale and cscale at 0.8 the swing was 314 mV, because the larger bias current raised the current density in both pairs. The pre-driver pair was widened from 40 to 60 fins and the output pair from 80 to 120 fins, giving 430 mV. The input capacitance rose from 1.7 fF to 2.4 fF a side.
