# Logic

These notes cover the control logic in `rtl/`, its bench, its reset test and the plant in `model/plant.py`. The design itself is described in the logic's user guide (Control logic).

## Lock logic not found from a folder with capitals

A clean clone under a folder whose path held capitals (`/tmp/ciA`) stopped the loop bench's alignment run at tt and ss, because ngspice lowers the case of the d_cosim model line, quoted strings included, and the compiled logic's absolute path then named no file. The loop bench now passes `relative_to` to `crissa.cosim.lock_logic`, which names the compiled logic relative to the deck's folder (`logic/crissa_lock`). `tests/test_logic_cosim.py` runs the logic from a folder with capitals.

## Sticky reference-lost bit would not elaborate

The first register block set the reference-lost bit asynchronously from the watchdog, with a second asynchronous load next to the reset. `yosys` with `read_slang` stopped with "multiple asynchronous loads unsupported". The bit is now set synchronously while the loop reset is still held after the reference returns, and nobody can read it earlier because the bus runs on ref_clk.

## Reset at time zero raised no edge in Icarus

The first d_cosim wrapper declared its reset as `logic rst_n = 1'b0`. Icarus gives a declaration's initial value no edge, so the asynchronous resets never acted, the divided-clock counter stayed unknown and the logic never locked. The wrapper now holds rst_n high at time zero, then pulses it low for 1 ps.

## Lock logic answered 1 ns late in ngspice

In the first small deck sspd_en rose 1.03 ns after the third reference edge. d_cosim defaults its output delay to 1 ns, like the XSPICE bridges. `crissa.cosim.lock_logic` now sets 10 ps on the bridges and on d_cosim, and the deck's test checks that sspd_en rises within 0.2 ns of that edge.

## Slip case counted the detection time as a false lock

The first run of `cycle_slip_after_lock` was a miss because the lock flag stayed high for 6 cycles while the slip ran the ring 0.8% fast. The logic needs 4 bad cycles before it can drop lock, so the bench now calls a lock false only when it stays high for more than the 16-cycle loss window while the ring is away from 4.0 GHz.

## Plant used several processor cores

The first sweep took more processor time than wall time, because NumPy's linear algebra started threads. `crissa.cosim.run_cocotb` runs the simulator with one BLAS and OpenMP thread. The plant also keeps the filter state as two floats and steps it by the filter's exact hold over whole picoseconds, which took a reference cycle from 1.4 ms to 0.08 ms.
