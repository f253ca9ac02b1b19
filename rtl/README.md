# mpclk logic

The logic runs on clk_ref alone, with an asynchronous active-low reset (rst_n). It sees the analog blocks only through early, late and dd_out, each through a two-flop synchroniser. It contains the start-up sequencer, the band search, the lock detector, the duty calibration and 16 eight-bit registers. `files.f` lists the files in the order that tools read them, with `mpclk_logic` as the top.

| file | module |
|---|---|
| mpclk_sync.sv | two-flop synchroniser |
| mpclk_search.sv | band search |
| mpclk_lockdet.sv | lock and loss-of-lock detector |
| mpclk_dutycal.sv | duty calibration |
| mpclk_trimdec.sv | duty trim decoder |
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
| duty calibration, 8 phases x (2 chop states x 6 bits + 2 confirming decisions) x 128 | 14336 |

## Failures and restarts

If lock is not declared within 256 cycles of closing the loop, cal_fail rises. With auto_relock set, the sequencer then raises vc_preset, opens the loop, waits 32 cycles and searches again, at most three times. After the third retry times out it stops with cal_fail high and the loop closed, until you restart it. cal_fail falls when a retry locks.

When lock is lost, locked falls and lost_lock is set. With auto_relock set, the sequencer starts again from the 32-cycle preset. Without it, the loop stays closed, and lock is declared again after 32 clean cycles or cal_fail rises after 256.

A write to DIVIDE that changes N, or a write of 1 to CONTROL bit 2, clears locked and cal_fail, opens the loop and restarts from the 32-cycle preset and the band search. A restart during the first 48-cycle preset does not shorten it. A write of the same N changes nothing.

## Duty calibration

Once locked, and with duty_enable set, the logic trims each phase in turn. For each phase (dd_sel) and each chop state (dd_chop low, then high) it runs a 6-bit successive approximation on that phase's trim code, starting at 32 with bit 5 on trial, and takes each decision 128 cycles after setting the trial code. A higher code gives a higher duty, and dd_out is read as "duty above 50%" with dd_chop low and inverted with dd_chop high. A trial bit is cleared when the duty reads above 50% and kept otherwise, and the next lower bit becomes the trial. The code kept after bit 0 is the result of that chop state.

The mean of the two results is (first + second + 2) / 2, at most 63. Half a code is added because each result lies up to one code below its crossing, and a tie rounds up. The comparator's offset cancels in the mean. The logic then sets the mean and takes one more decision with dd_chop low and one with dd_chop high, each 128 cycles after the change. If both read above 50%, the final code is the mean less one (not below 0). If both read below, it is the mean plus one (not above 63). Otherwise the mean is kept. A phase takes 14 decisions.

The final code is one of the two codes next to the crossing, provided that both chop states' crossings lie inside the range. Note that this is not always the nearer of the two. With a comparator offset well under one code, both confirming decisions agree, so the mean (the code above the crossing) steps down and the final code lies up to one code below the crossing. Near either end, a chop state whose crossing lies beyond the range saturates at 0 or 63, and the mean then cancels only part of the offset. A phase whose crossing lies beyond the range ends at 0 or 63.

If lock is lost or the logic restarts during the calibration, the phase under trial returns to its previous code. The calibration runs again after the next lock.

## Trim decoder

Each phase buffer has seven equal thermometer cells of 8 units and three binary cells of 4, 2 and 1 units, all switched by active-low inputs. mpclk_trimdec decodes the registered codes combinationally onto trim_n[79:0], phase k on trim_n[10k+9:10k].

| bits of phase k | buffer pins | low (cell on) when |
|---|---|---|
| 10k+9 to 10k+3 | tk_th7n to tk_th1n | code[5:3] is at least 7 to 1 |
| 10k+2 to 10k | tk_lsb2n to tk_lsb0n | code bit 2 to 0 is 1 |

At reset (code 32) th4n to th1n are low and the other seven pins are high. The codes themselves are not an output of mpclk_logic, because the analog top takes only trim_n. You read them in the TRIM registers. The decoder has no flops, so the buffers see a new code on the same edge as the calibration sets it. A pin whose cell does not change can glitch briefly at a code change (a static hazard of the decoding gates), which the 128-cycle wait before each decision absorbs.

## Registers

The register map is in the datasheet (doc/datasheet.md, Logic and registers).

## Benches

`tb/run_logic.sh` lints the logic, builds and runs the Verilator bench (`tb/logic_bench.cpp` around the plant of `tb/plant.h` with the parameters of `tb/plant_tt.h`, which `make plant` generates from the model bench's fit at tt) and the Icarus reset test (`tb/reset_test.sv`). It prints `failures` and `unknown_outputs`, which the sign-off tool reads as logic.failures and logic.unknown_outputs. Run it with `signoff sim signoff/mpclk.toml logic --corner tt`, or directly from the repository root (it builds into `$SIGNOFF_DIR`, or `build/logic`).

The plant's buffers sum the units that trim_n switches on, at 0.19% of duty a unit and 50% at code 32 with no offset. These are design constants of the buffer, held in `tb/plant.h`, not fitted. The duty cases replay every trial code and the confirming decisions, and put every phase near code 0 and near code 63 (and beyond both ends, where the trim must end at 0 or 63). A decoder case writes every code of every phase through the TRIM registers and checks each pin.
