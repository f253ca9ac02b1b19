* Wire load estimate
* Every local net carries cwire. The post-layout estimate doubles it here.
.param cwire=0.15f
