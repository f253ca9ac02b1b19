# Bands read after a step of 16 codes

The fit's first run reads bands 16 to 112 in steps of 16 codes. The band table of the logic bench's plant (from the fit of commit 43c6c8a) showed codes 64, 80, 96 and 112 off their neighbours, which were read one code apart, and the slot after a step of 16 codes was suspected of not settling within its 0.3 ns.

## What was found

On this design the readings after a step of 16 codes are slightly high, not low. The ring's frequency overshoots after an upward band step and falls back within about 0.5 ns, partly inside the slot's span. A hand run of fit.band_frequencies (commit 5f31419) at tt read each of bands 16 to 112 right after its lower neighbour (15, 31, ... 111), and gave, against the first run of the model bench (de76c43, run model-before):

| band | after a step of 16 (GHz) | after a step of 1 (GHz) | difference |
|---|---|---|---|
| 16 | 2.4120 | 2.4120 | -0.001% |
| 32 | 2.9014 | 2.9009 | -0.017% |
| 48 | 3.3361 | 3.3352 | -0.027% |
| 64 | 3.7287 | 3.7276 | -0.029% |
| 80 | 4.0848 | 4.0838 | -0.025% |
| 96 | 4.4124 | 4.4112 | -0.027% |
| 112 | 4.7142 | 4.7128 | -0.029% |

The error is at most 0.03%, against about 0.8% a code at band 44. It can only change a decision of the search where one of these bands lies within 0.03% of a target, and it moves f0 only where a ratio keeps one of these bands. At tt no ratio keeps one (the kept bands are 18, 26, 35 and 44). The fit was not changed for it.

The plant table of 43c6c8a showed up to +0.09% at band 112 from the same cause, on the design before the tail's second revision.

## Runs

The hand run above (transistor schematic, the model bench's header and cells of de76c43, 4 ps step, 53 points a cycle at band 112), and the instantaneous frequency of the first run's transient (bands0 of run model-before).
