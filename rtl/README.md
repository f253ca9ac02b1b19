# mpclk logic

The logic runs on clk_ref alone, with an asynchronous active-low reset (rst_n). It sees the analog blocks only through early, late and dd_out, each through a two-flop synchroniser. It contains the start-up sequencer, the band search, the lock detector, the duty calibration and 16 eight-bit registers. `files.f` lists the files in the order that tools read them, with `mpclk_logic` as the top.

| file | module |
|---|---|
| mpclk_sync.sv | two-flop synchroniser |
| mpclk_search.sv | band search |
| mpclk_lockdet.sv | lock and loss-of-lock detector |
| mpclk_dutycal.sv | duty calibration |
| mpclk_regs.sv | registers |
| mpclk_sequencer.sv | start-up sequencer |
| mpclk_logic.sv | top |

## Start-up

At reset release the sequencer raises bias_en and vc_preset on the first clk_ref edge and holds them for 48 cycles. The band search then tries seven bits from the most significant, with vc_preset still high and cp_en low. Each trial sets the band code, holds pfd_rst and div_rst for 4 cycles, releases both for 16 cycles and raises them for 2 more while the last flags pass the synchroniser. A bit is kept when the last flag registered during the count was late (the ring is slow), and cleared when it was early or when no flag was set. The comparison on the edge that raises the resets is lost to the reset, so a decision sees the flags of the first 15 reference edges of the count.

On the edge of the last decision, 202 cycles after reset release, vc_preset falls and cp_en rises. The loop is closed at every code, the end codes 0 and 127 included. Lock is declared after 32 consecutive cycles with neither synchronised flag set, counted from the first comparison after closing. Lock is lost when 4 of the last 16 cycles set a flag.

| step | cycles |
|---|---|
| bias settle and filter preset (after reset) | 48 |
| preset before any later search | 32 |
| band search, 7 x (4 + 16 + 2) | 154 |
| lock count | 32 |
| lock time-out from closing the loop | 256 |
| duty calibration, 8 phases x 2 chop states x 5 bits x 128 | 10240 |

## Failures and restarts

If lock is not declared within 256 cycles of closing the loop, cal_fail rises. With auto_relock set, the sequencer then raises vc_preset, opens the loop, waits 32 cycles and searches again, at most three times. After the third retry times out it stops with cal_fail high and the loop closed, until you restart it. cal_fail falls when a retry locks.

When lock is lost, locked falls and lost_lock is set. With auto_relock set, the sequencer starts again from the 32-cycle preset. Without it, the loop stays closed, and lock is declared again after 32 clean cycles or cal_fail rises after 256.

A write to DIVIDE that changes N, or a write of 1 to CONTROL bit 2, clears locked and cal_fail, opens the loop and restarts from the 32-cycle preset and the band search. A restart during the first 48-cycle preset does not shorten it. A write of the same N changes nothing.

## Duty calibration

Once locked, and with duty_enable set, the logic trims each phase in turn. For each phase (dd_sel) and each chop state (dd_chop low, then high) it runs a 5-bit successive approximation on that phase's trim code, starting at 16, and takes each decision 128 cycles after setting the trial code. A higher code gives a higher duty, and dd_out is read as "duty above 50%" with dd_chop low and inverted with dd_chop high. A trial bit is kept when the duty reads below 50%.

The final code is (first + second + 2) / 2, at most 31: the mean of the two results plus half a code, because each result lies up to one code below its crossing, with a tie rounded up. The comparator's offset cancels in the mean. The two results fix the best code only to within an interval one code wide, so the final code is one of the two codes next to the best, and it is the nearest one when the two results add up to an odd number.

If lock is lost or the logic restarts during the calibration, the phase under trial returns to its previous code. The calibration runs again after the next lock.

## Registers

The register map is in the datasheet (doc/datasheet.md, Logic and registers).

## Benches

`tb/run_logic.sh` lints the logic, builds and runs the Verilator bench (`tb/logic_bench.cpp` around the plant of `tb/plant.h` with the parameters of `tb/plant_tt.h`, which `make plant` generates from the model bench's fit at tt) and the Icarus reset test (`tb/reset_test.sv`). It prints `failures` and `unknown_outputs`, which the sign-off tool reads as logic.failures and logic.unknown_outputs. Run it with `signoff sim signoff/mpclk.toml logic --corner tt`, or directly from the repository root (it builds into `$SIGNOFF_DIR`, or `build/logic`).
