# Starting the spur bench in its periodic steady state

The spur bench (mpclk/benches/spur.py) runs the loop bench's hybrid at N = 13 (transistor reference buffer, detector, pump, filter and bias with the fitted oscillator and XSPICE divider), started in lock by .ic. It reads the control-voltage ripple over two groups of eight reference cycles and accepts the spur only when the two groups agree within 1 dB. Three faults of the start kept it from that state, and one more finding limits how you read its phase offset.

## A reference edge before the first fb edge

The loop bench's hybrid deck places a reference edge one period before the first fb edge. With the loop bench's 100 ps step it lands just before the detector's reset is released, and the detector ignores it. For the spur, the reference must start near the pump's balance, a few picoseconds from the fb edge. That edge then came 60 to 80 ps after the release at tt, the detector took it as a reference edge, up stayed high for 4 ns, and the time step collapsed at the ref_in node with every comb (8, 4 and 2 ps).

The spur bench builds its own copy of the hybrid deck whose reference starts at the first fb edge. Note that the loop bench keeps only a small margin. In the loop bench's run at ss (run hybrid), its edge reaches clk_ref at 1.548 ns, 28 ps after the release ends at 1.52 ns, and only the flip-flop's recovery time keeps it out.

## The pump on at a uic start

At ff the hybrid's operating point fails, so the run starts by uic from the top's operating point. The detector's outputs then start at 0 V, so upb and dnb low turn the pump on until the detector settles into reset. This moved C1 by 84 uV before the first reference edge. The loop then spent the run on its slow tail (the phase error fell from 2.04 to 1.80 ps over 16 cycles), and the two groups' spurs differed by 1.83 dB.

Under uic, the bench now holds cp_en low for the first 0.5 ns, while the detector is held in reset. C1 then starts within 2 uV of its set value.

## The balance from the first cycles

The spur run starts at the phase error at which the pump's charge a cycle is zero, found in a short run before it. The first cycles after the start still carry the start's own charge. At ff, cycles 1 and 2 of a four-cycle run put the balance at 0.68 ps, while the spur run started there climbed to 2.04 ps and had not settled by its end. The bench now runs ten cycles and takes the balance from cycles 6 to 8. At ff the spur run then held its error at 1.69 to 1.70 ps and the groups agreed within 0.003 dB.

## A balance that depends on the start

Two runs at tt, started at 2.1 ps and 3.1 ps, both held their error (at 2.16 and 3.01 ps) with zero net charge a cycle over 24 cycles. A third run of 97 cycles (390 ns), started like the second, held 3.00 to 3.04 ps to its end, with the spur at -77.70 dBc over its last eight cycles. So the pump's balance is not a single phase error on this time scale. Some state inside the pump or bias takes up the difference, much more slowly than the run (not yet found; the replica amplifier's vbn on 2 pF, which follows vcp, is the likely one). The spur moved by only 0.25 dB between the runs (-77.93 and -77.68 dBc), but you should read spur.offset_ps as good to about 1 ps.

## Runs

`signoff sim signoff/mpclk.toml spur --corner tt`, `--corner ss` and `--corner ff` (transistor schematic, fitted behavioural oscillator and divider), hand runs at ff of the bench's spur deck with the pump's start changed, and a hand run of the bench at tt with 80 settling cycles.
