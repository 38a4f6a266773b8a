Model fit refused at ff_hot under the planted bias fault
========================================================

In the first sign-off run with the gain steps, the planted fault that draws
the OTA bias branch at a quarter of its width was no longer caught. The model
bench moved ``model_cl_bw`` below 3 MHz at four corners (1.82 MHz at
ss_hot) but stopped at ff_hot with ``fit: no second pole in the forward
path``, and a run that gives no value is not a failed row.

Cause
-----

At a quarter of its current the core's forward path at ff_hot has an open-loop
gain of only 418 and a small low-frequency doublet, seen as more phase below
10 kHz than its -3 dB point explains. The fit divides the forward path by its
first pole, so below about beta fu/5 that phase error is multiplied by f/f1
and the least-squares solution for the second pole came out negative.

Fix
---

The band of the second pole and zero now starts at beta fu/3 instead of
beta fu/10 and still ends at 4 beta fu, so it stays around the loop's
crossing. On the healthy core's forward paths of the same sign-off run the
second pole and the zero move by less than 0.8 % at every corner. On the
faulted core ff_hot now fits, with a second pole above 100 MHz and its zero
near 10 MHz, which the model can represent but which shows that the faulted
core is far from the two-pole shape. The model's tests pass unchanged.
