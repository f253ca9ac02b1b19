# Ring drift with the scaled ring and the 16-fin buffer input

With the noise path scaled by three and the phase buffer's 16-fin first stage on every ring node, the drift bench
gives a largest rise of 1.69% at tt (band 32 at 125 C) and a largest fall of -1.73% at ff (band 0 at -40 C). Both
meet the rows (2% and -2%), but not the 1.5% that the design aims for. The same blend at the smaller size and with
the 2-fin buffer gave +1.48 and -1.53%.

## Cause

The buffer's coupled input is a share of each ring node's capacitance that moves with temperature and with the
ring's swing, and the tail's blend was tuned without it. The low and middle bands come out too fast when hot and
too slow when cold, and band 0 is slow at both ends, so it needs a curved coefficient that the linear blend of an
offset and a PTAT share can't give (note ring-drift). Every knob that helps the middle bands moves another corner
the wrong way:

- A larger offset (smaller Rctat) raises the offset's share at the middle bands, but lifts band 0 at ff above
  2.5 GHz at -40 C, so the hold of 2.5 GHz from a search at -40 C fails.
- A smaller PTAT share (Nbandptat) lowers the middle bands when hot, but makes band 127 faster when cold, where ss
  and ff already rise by 1.4%.
- A denser offset reference (fewer Nctatref fins) flattens the offset's coefficient, which hurts both ends.

## Tried

| offset branch | tt rise, fall | ff rise, fall | least hold margin at tt, ff |
|---|---|---|---|
| Rctat 3.6 kohm, Nctatref 27 fins (kept) | +1.69, -1.54% | +1.46, -1.73% | 61.4, 73.8 mV |
| Rctat 3.3 kohm, Nctatref 24 fins | +1.34, -1.19% | +1.51, -1.40% | 87.1, -45.8 mV |
| Rctat 3.6 kohm, Nctatref 24 fins | +1.80, -1.64% | +1.56, -1.92% | 66.2, 87.2 mV |

The kept blend gives +1.40 and -1.62% at ss (band 32 at 125 C, band 0 at 125 C). A blend within 1.5% at every
corner needs a curved offset, or a buffer input whose capacitance does not move with temperature.

## Runs

`signoff sim signoff/mpclk.toml drift --corner tt` (ss, ff), transistor schematic with 0.15 fF wire loads, one
run for each row of the table. The figures of the kept blend are from its first build, before the replica sizes of
note tail-replica-step, which are off in lock. The figures of the design as built, with the supply-independent bias and a 3.3 kohm Rctat, are in note noise-path-scaled.
