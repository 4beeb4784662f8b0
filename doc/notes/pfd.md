# PFD

The helper PFD is a tri-state detector made of two resettable flip-flops with D tied high. Each flop (pfd_flop) sets its output on the rising edge of its clock and holds it until the shared reset. Node s is precharged high while the clock is low, and h is the NAND of the clock and s, so the output q follows the clock edge after two gate delays. Two small keepers make s static while the clock is high. This matters because the reference half period is 2 ns and the flop must not lose its state on leakage at 125 °C.

The reset is the NAND of up and dn, delayed by four inverters and combined with en in a second NAND. The delay makes both outputs reach full swing before they clear, which avoids the dead zone of a reset race. At zero phase error up and dn both carry a pulse of about 57 ps at tt (45 ps at ff, 75 ps at ss). The dead-zone pump only uses the difference of the two pulses, so this width never reaches vctrl. en low holds rst high, which keeps both flops cleared.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| ref | input | reference clock from the reference buffer, CMOS, 250 MHz |
| div | input | div_clk from the divider, CMOS, 250 MHz |
| en | input | CMOS, low holds both flops in reset |
| up | output | CMOS, high from a ref edge until the reset when ref leads div |
| dn | output | CMOS, high from a div edge until the reset when div leads ref |

The clock input of each flop is three NMOS fins and two PMOS fins. The divider testbench loads div_clk with an inverter of the same size, because its configuration lists only the divider.

## Results

The PFD is measured together with the dead-zone pump in the helper testbench. Those results are in the dead-zone pump note.

## Raw pulse widths before the pump

The first raw ngspice run drove ref and div through 50 Ω and two inverters each, and integrated up and dn over one cycle. The widths below are from the schematic.

| Offset of div | up at tt (ps) | dn at tt (ps) |
|---|---|---|
| -300 ps | 56 | 356 |
| 0 | 57 | 57 |
| +300 ps | 358 | 58 |
