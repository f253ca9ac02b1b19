# Window of the band reference's rise (row bias_tempco)

The bias bench prints the rise of iref_band from -40 to 125 C over its 25 C value (bias.band_tempco_ppm). Its row
held it at 760 to 1000 ppm/C, the measured 846 to 910 with about 10% either way: a guard against change, not a
limit from the design. This note derives the window from what the drift rows (drift_high and drift_low, within
+-2% from -40 to 125 C at a fixed band and vctrl) need at each corner. The row is now 830 to 1000 ppm/C.

## Method

The drift bench's circuit (bias, tail, ring, the eight phase buffers with 25 fF of spine and a divider dummy each,
the top's wire loads) with the tail's iref_band pin fed by an ideal current source instead of the bias. The bias
stays in the deck for vmid and drives a 12-fin diode of its own. The source holds one level over the whole run:
I25, the bias's own iref_band at 25 C in the drift bench's deck (59.05, 50.23 and 73.22 uA at tt, ss and ff),
times 0.85 to 1.00 at -40 C, 0.95 to 1.05 at 25 C and 1.00 to 1.20 at 125 C, in steps of 0.05 (at tt also 1.05 at
-40 C and 0.95 at 125 C). Each run steps every eighth band and band 127 in the bench's 0.8 ns slots at vctrl =
vmid of 25 C, as the bench does, at 3, 4 and 2 ps (63 to 74 points a cycle on the fastest slot).

A band reference of rise a (ppm/C) moves iref_band by r = -k_c a at -40 C and +k_h a at 125 C. The PTAT blend's
own shape, from the bias bench's sweep, gives k_c = 67.6, 69.6 and 66.2 C and k_h = 97.4, 95.4 and 98.8 C at tt,
ss and ff. A change of the PTAT share scales both ends alike, so the shape stays. Then

    drift(band, T) = g(band, T, r),  g = f(T, I25 (1 + r)) / f(25 C, I25) - 1 ~ D0 + S r

with D0 the drift on the flat source and S = df/f over dI/I. g is a quadratic through the levels at each band,
temperature and corner (largest residual 0.007%); each end and band gives a range of a for |g| <= 2%, and the
window is their common part.

## Check against the drift bench

At the bias's measured rise, the prediction matches the bench's own readings at its bands (`signoff sim drift`,
every sixteenth band) within 0.04%: at tt band 0 at 125 C -1.796 against -1.800%, band 127 at -40 C +0.834 against
+0.846%; at ss band 0 at 125 C -1.948 against -1.953%, band 127 at 125 C -1.943 against -1.942%, band 127 at -40 C
+1.540 against +1.530%; at ff band 16 at -40 C -1.654 against -1.661%, band 0 at 125 C -1.538 against -1.543%.
The bench's worst band at ff, band 13 at -40 C (-1.666%), lies between two bands of these runs, so the ff bound of
band 16 at -40 C may lie a few ppm/C lower; the bounds at the ends (band 0 and 127) are read at those bands.

## Figures

| corner, band | D0 at -40, 125 C | S at -40, 25, 125 C | drift at the measured rise, -40, 125 C |
|---|---|---|---|
| tt, 0 | -0.08, -3.46% | 0.15, 0.16, 0.21 | -0.95, -1.80% |
| tt, 24 | +0.69, -2.14% | 0.34, 0.34, 0.36 | -1.36, +0.70% |
| tt, 127 | +3.54, -4.21% | 0.44, 0.41, 0.38 | +0.83, -1.29% |
| ss, 0 | +0.30, -3.38% | 0.12, 0.14, 0.19 | -0.44, -1.95% |
| ss, 24 | +1.09, -2.25% | 0.32, 0.32, 0.33 | -0.86, +0.30% |
| ss, 127 | +4.13, -4.48% | 0.41, 0.38, 0.34 | +1.54, -1.94% |
| ff, 0 | -0.34, -3.39% | 0.15, 0.17, 0.22 | -1.30, -1.54% |
| ff, 16 | +0.24, -2.31% | 0.31, 0.31, 0.33 | -1.65, +0.54% |
| ff, 127 | +3.40, -4.36% | 0.44, 0.42, 0.39 | +0.58, -1.16% |

S is small at band 0 because the tail's offset branch, nearly all of its current there, follows a gate-source
voltage over Rctat and not iref_band. With S falling as r grows (0.32 to 0.27 over r = 0 to 0.2 for ss band 127 at
125 C), the bounding cases need r = +7.9% (ss band 127, 125 C) and r = -7.1% (ff band 16, -40 C).

| corner | +-2% holds for a from | to |
|---|---|---|
| tt | 753 ppm/C (band 0 at 125 C) | 1127 (band 24 at -40 C) |
| ss | 826 (band 127 at 125 C) | 1324 (band 24 at -40 C) |
| ff | 676 (band 0 at 125 C) | 1072 (band 16 at -40 C) |
| all | 826 | 1072 |

The bench's own bands (every sixteenth and 127) give the same 826 to 1072. At the bounding bands the prediction
lies within 0.01% of the bench, a few ppm/C; its largest difference, 0.04% (tt band 64 at -40 C), would be 10 to
20 ppm/C there.

+-1%, the plan's design target: no rise holds it at any corner. At tt band 0 at 125 C needs at least 1300 ppm/C and
band 16 at -40 C at most 675; at ss 1447 against 895; at ff 1188 against 558. Nor does any hold +-1.5%. The least
worst drift a single rise gives is +-1.61% at tt (964 ppm/C), +-1.51% at ss (1119), +-1.59% at ff (881), and
+-1.76% over the three corners (961 ppm/C). Below that the low bands want less rise at -40 C while band 0 and the
top bands want more at 125 C: a coefficient that changes along the bands (the offset's slope, note ring-drift),
not the band reference's, would have to move.

## Row

min = 830: the derived 826 rounded up. max = 1000: the derivation allows 1072, which would ease the row, so it
stays. The bias bench's figures lie inside at every corner: 862.05, 845.77 and 909.70 ppm/C at tt, ss and ff, ss
16 ppm/C above the minimum, as thin as drift_low at ss (-1.95%). Without the PTAT branch (fault ptat_open) the rise
is -4.0, 16.5 and 30.7 ppm/C, about 800 under the minimum, and on the flat source band 127 drifts by -4.2 to -4.5%
at 125 C and +3.4 to +4.1% at -40 C, so both drift rows miss as well.

## Runs

- Flat-source runs, in a hand-run folder outside the repository: build/tempco-run/flat.py on commit ce4a4e2, its
  decks, logs and frequencies (json) in build/tempco-run/tt, ss and ff, one run for each corner, temperature and
  level (38 runs); the window from build/tempco-run/derive.py (output derive.out), the table from table.py and the
  check against the bench from check.py.
- Drift bench: `signoff sim signoff/mpclk.toml drift --corner tt,ss` on ce4a4e2 (build/signoff/drift-base):
  +0.847 / -1.800% at tt, +1.530 / -1.950% at ss; `--corner ff` (build/signoff/drift-ff, after the tt, ss, ff run
  timed out at ff on a loaded machine): +0.900 / -1.666%.
- Bias bench: `signoff sim signoff/mpclk.toml bias --corner tt` (ss, ff) on ce4a4e2 with this row, and on a copy
  with tests/faults/ptat_open.patch applied (build/tempco-run/ptat_open-tree).
