# The comparison's ratio search at tt

The model picks the two lower comparison ratios by interpolating its own error against the mirror ratio. At tt the first model run with windows from phase_gen's edges stopped with "the error does not fall with the ratio".

Two things bend that curve near the design ratio, where the error is a fraction of a microvolt. The droop (a few tenths of a microvolt of either sign, measured in the slot run) was included, so |error - droop| dips where the error crosses the droop. And with the fold pole the closed loop is slightly underdamped, so at ratios above the design point the error can pass through zero. The search now leaves the droop out and looks only at ratios up to the design ratio. The comparison itself keeps the droop, because the transistors' error includes it.

The comparison also fails now if a lower ratio's transistor error falls outside 25 to 250 uV, so that the agreement is always taken where the error is large enough to mean something.
