# Trim not monotonic

Two versions of the trim gave a lower duty at a higher code, which a successive approximation can't work with.

With MOS gate loads switched by the potential of their source and drain, the large bits barely loaded the slow node. Their source and drain node was held only by a one-fin inverter, so the channel charge bounced that node and the load did not act (at tt, code 15 gave 61.4% and code 16 gave 59.4%). The loads are now ideal capacitors behind PMOS switches, one unit cell repeated 2^k times for bit k, so each unit carries the same wire load and the weights stay binary.

With a three-fin rvt pull-up the slow node did not finish its rise within the high time at ss once every load was on, so code 31 gave less duty than code 16 (47.2% against 47.7%). The pull-up is now six slvt fins.

Runs that showed it: the 3.25 GHz code sweep of the buffer at tt and at ss, 125 C, 0.665 V, rscale and cscale 1.2.
