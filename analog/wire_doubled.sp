* Wire load estimate, doubled
* The post-layout estimate: every local net carries twice the schematic estimate of analog/wire.sp.
.param cwire=0.30f
