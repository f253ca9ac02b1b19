# Bias flat leg outside +-0.3% at ss (open)

This failure is not fixed. The bias bench (mpclk/benches/bias.py) sweeps the bias alone from -40 to 125 C in 5 C steps at the corner's supply and reads the band reference's flat leg, the drain current of Nbandflat (low_ref over Rband). At ss it holds that current within +-0.322%, against the +-0.3% that the flat leg must meet at every corner (row bias_flat). It meets the row at tt and, by a small margin, at ff.

| corner | flat leg at -40, 25, 125 C (uA) | highest at | spread | sum leg spread |
|---|---|---|---|---|
| tt | 43.498, 43.642, 43.497 | 20 C | +-0.166% | +-0.360% |
| ss | 37.157, 37.390, 37.276 | 45 C | +-0.322% | +-0.283% |
| ff | 53.577, 53.802, 53.883 | 110 C | +-0.294% | +-0.133% |

## Cause

The flat leg is a first-order blend of the PTAT core current and a CTAT gate-source voltage over Rctat. The blend leaves a bow of about 0.3% over the range at tt (highest near room temperature), and the balance of the two parts moves with the corner. At ss the cold end falls 0.64% below the peak, so the CTAT part is a little short there. At ff the current rises almost steadily with temperature, so the CTAT part is a little short over the whole range. The sum leg inside the bias (Nsumdiode) bows the other way between corners and is itself over 0.3% at tt, so the mirror and chain between the sum and Nbandflat move the residual as well.

The spreads above are half the whole range over its middle, the most lenient reading of +-0.3%. Against the 25 C value the flat leg at ss falls 0.62% at -40 C.

## What would fix it

A blend that holds at every corner needs either a curvature term (a small current that follows the square of temperature, or a second CTAT branch of another density) or a CTAT share that tracks the corner. Neither is part of the bias today. The earlier note on the supply-independent bias gave 0.29% at ss for a previous version of the same circuit.

## Runs

`signoff sim signoff/mpclk.toml bias --corner tt`, `--corner ss` and `--corner ff` on the transistor schematic of the bias with 0.15 fF wire loads and the stand-in loads of the pump's input diode and the tail's 12-fin band diode on commit f0825b8 (run folders /work/runs/bias-tt, bias-ss and bias-ff).
