Follower fit of the model stopped on two seeds
==============================================

The model bench fits each follower's threshold and beta, with a shared body factor and slope, to DC sweeps of the drawn pair. In ``make model`` at typical (40 seeds), seeds 3 and 22 stopped with "follower fit did not converge: the maximum number of function evaluations is exceeded", so those two runs gave no offset and the row had no value for them.

Cause
-----

scipy's least_squares stops after 100 evaluations per parameter by default. The six parameters span a threshold in volts, two betas on a log scale and a slope factor, and on these two seeds the trust region had not settled within 600 evaluations.

Fix
---

The fit now allows 5000 evaluations. Both seeds then converged with a fit error like the others (seed 3: residual offset 0.05 LSB, seed 22: 0.11 LSB, hand runs of the bench on the netlists and headers of those samples).
