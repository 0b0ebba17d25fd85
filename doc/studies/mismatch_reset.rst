Mismatch across reset in ngspice
================================

The design studied is the Monte Carlo of the fine stage's ac bench, which measures the six gain
codes of one mismatch sample (review finding S1), tried on a single sky130A device. What was run
is the deck doc/studies/mismatch_reset.sp in ngspice 45, recorded with commit 2fcd460.

What a redraw would cost
------------------------

In ngspice alterparam takes effect only after reset, and reset redraws the models' random
mismatch, so code 0 would be measured on one virtual chip and code 5 on another. With
σ_u = 2.9% the unit term would grow from 0.134·σ_u to √(1/42 + 1/24)·σ_u = 0.256·σ_u
(3σ of 0.19 dB instead of 0.10 dB), and the single replica tail adds more.

Trial
-----

The case was tried on one sky130A nfet_01v8 of 1 µm by 0.15 µm at tt_mm with the deck
doc/studies/mismatch_reset.sp (ngspice 45), which prints the drain current twice and then after
each of two resets. Without a seed option the current changed at every reset, so the case holds
for a plain ngspice run. With ``.option seed=7`` the four currents were equal (26.18 µA), because
each reset draws the same sequence again. The sign-off command's help on the specification says
that each of its runs is one sample, with a fixed seed, and keeps its mismatch across alterparam
and reset. The ac bench must still carry the test of review finding S1, because the equality
rests on the seed and not on the bench.
