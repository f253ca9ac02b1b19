# Flags sampled before the detector outputs rose

The first flag samplers were clocked through four inverters, 29 ps after the ref edge. The kit flip-flop with asynchronous reset takes about 77 ps from its clock to up at tt, so at the sampling edge neither up nor dn had risen and no flag was ever registered, even with fb 1.5 ns late.

The sampling edge must come after the detector's own output and about Tw after the edge of the other input, so the delay line was lengthened to sixteen stages of SLVT inverters at twice the minimum length (about 110 ps at tt). The pfd command bench at tt then registers late from 44 ps and early from 47 ps of offset, and no flag in lock.
