# Supply sensitivity taken at DC

The jitter bench gave the supply-induced jitter from the oscillator's supply sensitivity at DC, 2896 MHz/V at tt, which is 76 ps rms for 10 mV of ripple at 1 MHz. The tail's band and offset mirrors filter their gates with a pole near 0.5 MHz, so at 1 MHz most of the DC sensitivity is gone.

## Cause

The DC figure comes from two runs at vdd +-10 mV, each from its own operating point, so the mirror gates have followed the supply. The stepped figure (595 MHz/V) is read within 0.8 ns of each step, before the gates move. Ripple at 1 MHz lies between the two.

## Fix

The bench now takes the sensitivity at the ripple's frequency in two ways:

- An .ac run of the bias and tail (the oscillator deck without the ring and its buffers, vring held at its level in lock, vctrl held, vdd as the source) gives the tail current into vring per volt of vdd, which the bench's measured 4.47 MHz/uA turns into frequency. The bench prints it from 1 kHz to 100 MHz.
- A transient of the same bias and tail over three periods of a 10 mV, 1 MHz sine on vdd, with vring held, gives the states of the mirrors' gates. The whole oscillator then runs at three phases of the last period, 120 degrees apart, each started with the bias and tail nodes at their states there and the sine going on, and a sine fitted to the three ring frequencies gives the sensitivity. Only the gate filters and the bias are slower than a few nanoseconds, and vring reaches them only through the switches' and mirrors' overlap capacitance.

The supply_ps figure and its row use the .ac figure. The bench fails if the two differ by more than 25% of it. The static and stepped figures are still printed as supply_dc_mhz_per_v and supply_fast_mhz_per_v.

| frequency | tail current per volt | sensitivity |
|---|---|---|
| 1 kHz | 688 uA/V | 3076 MHz/V |
| 100 kHz | 674 uA/V | 3013 MHz/V |
| 316 kHz | 578 uA/V | 2585 MHz/V |
| 1 MHz | 322 uA/V, -40 degrees | 1438 MHz/V |
| 3.16 MHz | 178 uA/V | 794 MHz/V |
| 10 MHz | 151 uA/V | 676 MHz/V |
| 100 MHz | 150 uA/V | 669 MHz/V |

The ripple transient gave 1296 MHz/V at -46 degrees, 10% under the .ac figure. Through the loop, 1438 MHz/V gives 37.8 ps rms for 10 mV peak at 1 MHz, against 10 ps in the row supply_jitter, so the design still needs a supply-independent reference or a rejection stage in the tail (note jitter-supply-sensitivity).

## Runs

`signoff sim signoff/mpclk.toml jitter --corner tt`, transistor schematic with 0.15 fF wire loads, on commit 48fb1dd with the bench changed. The tail's current at lock was 486 uA. ss and ff were not run.
