# Starting the whole top in lock

The loop bench runs ten reference cycles of the whole top on transistors, started in lock by .ic with fb a little late, and checks the divide count and the sign of the correction. In lock means vctrl at the voltage that puts ph0 at 13 x 250 MHz.

## Cause

The fit measures the band's frequency at vmid and the fine gain in the band search's smaller deck (bias, pump, filter at preset, tail, ring and loaded buffers). Started from the fitted lock voltage, the whole top ran 1.0% slow at tt, 0.4% slow at ss and 2.0% slow at ff in the probe runs (3.2185, 3.2367 and 3.1847 GHz), which is 40, 16 and 80 ps of phase a reference cycle, as much as the starting error or more. The top starts by uic from the smaller deck's operating point, and that start jolts the tail's filtered band and offset gates, which then relax through their 150 kOhm resistors over about 320 ns with vc_preset low (see the note on the lock run's slow start). Over ten reference cycles that relaxation moves the frequency by less than 0.05%, but the offset it leaves is there from the start.

The ring also needs about 8 ns after the start before its period stops falling quickly (from 310 ps to 307.4 ps at tt), so a frequency read in the first few nanoseconds is low.

## Fix

The bench first runs the top for 9 ns with the detector held and vctrl at the fitted lock voltage. It reads ph0's frequency from 5 ns on and the first fb edge, and it moves vctrl by the frequency error over the fitted gain. The divider's release and the first fb edge are scaled with the period, and the reference is moved so that the first error is 40 ps. The ten cycles then ran within 0.12% of 3.25 GHz (3.2536 GHz at tt and ff, 3.2538 GHz at ss). The first error came out at 47.6 ps (tt) and 41.9 ps (ss). At ff, where vctrl moved by 45 mV, it came out at 63.1 ps and grew to 66.1 ps in the second cycle before the loop turned it.

## Pump balance between the pins

The charge that the pump delivers each cycle falls in a straight line with the phase error, and it crosses zero with fb 1.7 ps (tt), 3.5 ps (ss) and 1.6 ps (ff) late at the pins in the ten-cycle runs. The hybrid run, whose detector, pump and filter are the same transistors, balances at 1.8 ps (tt), 3.9 ps (ss) and 2.0 ps (ff). The -19.5 ps between the pins at the end of the lock bench's run is therefore not a static offset of the detector and pump but the slow tail of its settling.

## Runs

`signoff sim signoff/mpclk.toml loop --corner tt`, `--corner ss` and `--corner ff` (transistor schematic), and hand runs at tt of the smaller deck for 12 and 24 ns at a 3 ps step, with the tail's preset pin high and low.
