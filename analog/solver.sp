* Solver options
* A 1 Tohm shunt on every node gives the off devices' floating internal nodes a path at DC. Without it the
* operating point of the scaled core failed at random points (singular matrix at the divider dummies' gate loads
* and the ring's internal nodes); 0.3 pA at 0.3 V is far under any device's leakage.
.options rshunt=1e12
