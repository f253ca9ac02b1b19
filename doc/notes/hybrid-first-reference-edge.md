# The hybrid's reference edge at the detector's release

The loop bench's hybrid (transistor reference buffer, detector, pump, filter and bias with the fitted oscillator and XSPICE divider) starts in lock by .ic with the reference 100 ps early at the first fb edge. pfd_rst and the divider's reset fall together from 1.5 to 1.52 ns, and the first fb edge follows about 4.1 ns later.

## Cause

The hybrid's reference began one period before the edge paired with the first fb edge. That edge reached the detector within tens of picoseconds of the release of pfd_rst. The detector's own clear lifts later than the pin, because the delay stage that sets the overlap of up and dn also delays the release. Hand reruns of the hybrid decks from the sign-off run of commit 119c243, stopped at 7 ns with the detector's clear node and the flip-flops' clock saved, give these times (ns).

| corner | pfd_rst at half supply | clear lifts | early edge at clk_ref | early edge at the flip-flops' clock | margin |
|---|---|---|---|---|---|
| tt | 1.510 | 1.584 | 1.519 | 1.532 | 52 ps |
| ss | 1.510 | 1.623 | 1.548 | 1.568 | 55 ps |
| ff | 1.510 | 1.558 | 1.500 | 1.510 | 48 ps |

The edge came while the flip-flops were still held at every corner, so up stayed low and vcp moved by less than 0.1 uV. The margin was only the 48 to 55 ps by which the clear lags pfd_rst. A slower clear or a longer divider delay (the reference follows the fitted div_tcq) would have let the detector take the edge with up high for 4 ns, as happened in the spur bench when its reference was moved near the pump's balance.

## Fix

The logic releases pfd_rst on a reference edge, so the detector's first edge comes about a period after the release. The hybrid now does the same and places no reference edge before the one paired with the first fb edge. mpclk.benches.loop.hybrid_edges builds the reference for the loop and spur benches and refuses a first edge less than 1 ns after the release. The first edge now reaches clk_ref at 5.519 ns (tt), 5.548 ns (ss) and 5.500 ns (ff), 3.93 to 3.94 ns after the clear lifts.

At the first paired edge the runs agree with the old ones within 0.2 ps at clk_ref, up, dn and fb, and vcp within 0.1 uV. The figures still move a little (the hybrid's peak deviation by up to 0.19 MHz, its settling by up to 1.2 ns), because the removed edge's step windows change the time steps. One fb interval then moves by about 0.25 ps, and 1 MHz of deviation is 1.23 ps of a 4 ns interval.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| hybrid first error (ps) | 99.78 | 99.78 | 93.21 | 93.21 | 106.69 | 106.79 |
| hybrid_peak_mhz | 13.63 | 13.43 | 8.60 | 8.57 | 17.95 | 17.97 |
| hybrid_settle_ns | 187.6 | 188.7 | 252.2 | 251.9 | 132.7 | 133.6 |
| model_peak_mhz | 14.50 | 14.00 | 10.13 | 10.14 | 18.53 | 18.59 |
| model_settle_ns | 164.6 | 163.9 | 220.9 | 222.5 | 133.7 | 133.8 |
| peak_err_pct | 6.43 | 4.18 | 17.76 | 18.28 | 3.25 | 3.44 |
| settle_err_pct | 12.26 | 13.13 | 12.41 | 11.64 | 0.81 | 0.16 |

Before is the sign-off run of commit 119c243 and after is the loop bench with both first-edge fixes (0.15 fF wire loads). The ten whole-top cycles do not use the reference of either fix, and their figures are unchanged.

## Doubled wire loads

With the wire loads doubled (post-layout estimate) the fixed bench gives agree_peak 2.04, 14.50 and 2.51% and agree_settle 0.41, 8.90 and 4.86% at tt, ss and ff. At ff its hybrid run with the 8 ps step comb collapsed at 169.65 ns and was repeated with the 4 ps comb, so the bench took 21.0 CPU minutes against about 13. A hand run of the same deck with the old early edge and its step windows put back ran past 175 ns with the 8 ps comb. The collapse most likely follows the time-step history rather than the circuit, and the bench's finer comb is the remedy it was built with.

## The model's peak deviation

The behavioural model's peak deviation moves more between runs than its start explains. At tt, two runs whose first errors differ by 0.02 ps (96.64 and 96.62 ps) gave 14.33 and 14.00 MHz, because the first fb interval after the step moved by 0.6 ps. You should read agree_peak as good to about 3 points at tt.

## Runs

`signoff sim signoff/mpclk.toml loop --corner tt` (also ss and ff, and each with `-D wires=wire_doubled -D suffix=-doubled`) after the fix, hand reruns to 7 ns of the hybrid decks at each corner before and after it, and a hand run to 175 ns of the doubled-wire ff deck with the old edge put back (transistor detector, pump, filter and bias with the fitted oscillator and divider).
