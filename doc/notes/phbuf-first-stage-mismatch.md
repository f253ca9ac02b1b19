# Phase buffer rising-edge mismatch

The resize below was tried and taken back; the buffer is as it was (2-fin first stage). See "Why it was taken back".

The phase buffer's first stage was a 2-fin self-biased inverter behind a 1.5 fF coupling capacitor, kept small so that it would barely load the ring. Under threshold mismatch (10 mV / sqrt(nfin) on every device) its rising-edge delay spread by 0.64 ps one sigma, against 0.25 ps that the phase spacing budget allows each buffer (0.35 ps for the two buffers of one spacing).

## Cause

The first stage switches where the coupled ring swing crosses its trip point, and the ring node moves slowly (about 4 mV/ps at 3.25 GHz). The self-bias takes out most of a trip-point shift, but the rest still moves the edge by 0.06 to 0.08 ps per mV of threshold. With 2 fins that is 0.55 ps from the pull-down and 0.24 ps from the pull-up. Widening the stage lowers the spread only by the square root of the fins, because the sensitivity per mV stays near the same value.

## Fix

The first stage has 16 fins on each side, with the coupling capacitor scaled to 12 fF so that the coupled swing stays. The rising-edge devices after it were doubled with their partners, so that both edges speed up together and the duty at mid code moves little. Rbias is now 50 kOhm, so the self-bias settles within about 2 ns instead of well over 10 ns (that slow settling forced long runs of every bench that reads spacing). The buffer's input now loads each ring node with about 3 fF more, and the ring's node capacitors were cut from 30 to 27 fF to keep its frequency.

| device | before | after |
|---|---|---|
| Nfirstn, Nfirstp | 2, 2 fins | 16, 16 fins |
| Ccouple, Rbias | 1.5 fF, 2 MOhm | 12 fF, 50 kOhm |
| Nfastn, Nfastp | 4, 6 fins | 8, 12 fins |
| Nmergen1, Nmergep1, Nmergep2 | 3, 6, 6 fins | 6, 12, 12 fins |
| Ndrive1n, Ndrive1p | 8, 8 fins | 16, 16 fins |
| delaycell C1, C2 | 30 fF | 27 fF |

## Runs

The buffer figures come from a hand deck of the transistor schematic at tt (not part of the repository). It drives copies of the buffer from a 3.25 GHz sine of 0 to 0.45 V, each loaded by 25 fF and the divider dummy, shifts one device's threshold by 10 mV in each copy, and sums the spread of the rising edge at vdd/2 over all devices.

| figure | before | after |
|---|---|---|
| rising-edge sigma of one buffer | 0.64 ps | 0.25 ps |
| first stage alone (both devices) | 0.60 ps | 0.21 ps |
| input capacitance seen by the source | 0.37 fF | 3.5 fF |
| duty at mid code (sine input) | 53.4% | 54.3% |
| power of one buffer with its loads | 0.083 mW | 0.123 mW |

Hand runs of the phase bench's deck (band 47, vctrl 0.31 V, tt) give the ring 3.2473 GHz with the old buffer and 30 fF. The new buffer with 28 fF gave 3.1638 GHz and with 25 fF 3.4173 GHz, from which 27 fF was chosen. With Rbias at 250 kOhm the ring ran about 2.4% faster than with 50 kOhm, because the lower resistance makes more of the coupling capacitor visible to the ring.

The phase bench's deck at tt (band 47, vctrl 314 mV, transistor schematic, ten seeds) splits the spacing spread by source. The ring-only and buffer-only runs are hand runs of the bench's own functions, and the figure with both is `signoff sim signoff/mpclk.toml phase --corner tt`.

| mismatch on | sigma of the 80 spacing errors | worst of the 80 |
|---|---|---|
| ring stages only | 0.26 ps | 0.74 ps |
| buffers and divider dummies only | 0.33 ps | 1.05 ps |
| both | 0.43 ps | 1.15 ps |

`signoff sim signoff/mpclk.toml osc --corner ss` with the new sizes gives fmax 3.633 GHz, against 3.509 GHz before the change, and fmin 1.061 GHz.

## Why it was taken back

With the resized buffer the phase bench met the row at every corner (1.13 ps at tt, 1.32 at ss and 1.23 at ff with
2 fF on the node `first`, `signoff sim signoff/mpclk.toml phase --corner tt,ss,ff`), but three other benches moved:

- drift at ff: the low bands fell 2.23% at -40 C (band 2, `signoff sim ... drift --corner ff`), past the -2% row
  (drift_low), which the buffer as it was meets at -1.53%; at tt the largest rise came to 1.99% against 2%.
- Kvco at the picked bands rose by about 7% (1.33 GHz/V at tt, N = 12, against 1.25), so the bandwidth at tt came
  to 8.68 MHz against the row's 8.8 (model bench at tt).
- At ff the 16-fin first stage's fast edge stalled the 4 ps time steps of the osc bench (bands 64 to 95, at 18.6 ns)
  and of the fit's band run (bands0, at 5.56 ns), reported at xbias.enb and iref_band. 2 fF on `first` and 10 fF on
  the bias's enb let both run (hand runs of the two decks; trap with trtol = 1 or gear also ran).

The coupled load's share of the ring's capacitance changes with temperature and with the ring's swing, which the
tail's temperature blend was not tuned for. A resize that keeps the phase row needs the blend retuned (or a buffer
input whose capacitance does not move with temperature) and Icp trimmed for the new Kvco; the row phase_spacing stays
in signoff/pending with this attempt.
