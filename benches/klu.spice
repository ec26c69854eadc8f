* jabtrim solver setting for the long macro transients

* Solve with KLU. With the drawn blocks extracted, the default sparse solver
* took 20 times longer on the macro's transients, with the same results.
* KLU's operating point found the matrix singular at the first iteration and
* failed at slow_cold, so every node gets 1 Tohm to ground, as junction
* leakage would give, and VREF moves by 0.03 mV. The idle bench keeps the
* sparse solver, because its operating point failed with KLU at tt. KLU must
* stay out of any deck that runs .noise.
.option klu rshunt=1e12
