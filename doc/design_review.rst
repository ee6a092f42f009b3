trimamp: cases from the second review of the plan
==================================================

The second review read the plan and the specification; nothing was
simulated in it. Each case that held for the plan is entered here in short,
with the simulation that showed it and what was done. The review table of
the first review is in "trimamp: the project's review table".

1. A bias that never starts can pass the start-up bench
--------------------------------------------------------

Case. If the start-up works on the 1 us ramp but not on the 1 ms ramp, the
bias stays near zero; the gain -10 feedback then ties the outputs to the
bridge's common mode, so vocm can sit within 30 mV, and a bias judged
against its own end value is "within 2%" of a dead current. The settle time
comes out small and the row passes.

Shown by. The ``startup`` bench on a copy of the project with the bias's
start-up injector cut (its gate wired to vss: the planted fault
``bias_startup_open``), at tt: both ramps ended with the bias at 3 pA
against its 10.4 uA operating point; the bench printed settle_us = 200 (the
whole window after the ramp, a lower bound) with settled_1us = settled_1ms
= 0, and the row missed. In that run the outputs also fell to 0 V, so vocm alone would
have caught this copy too; the bias check does not rely on it.

What the bench does (it held for the plan, so the bench was built this way
from the start). An operating point at the full supply gives the bias's
value at that corner, and that value must itself be at least half the
10 uA design value (the row ``startup_bias``). Each ramp's transient is
judged against that value, not against its own end; the settle time is the
time after the ramp's end from which vocm is within 30 mV of the
instantaneous vdd/2 and the bias within 2%, both holding until the run
ends; a ramp that ends outside the band prints its whole window after the
ramp (199 us or 200 us, beyond the 100 us row) and a settled flag of 0.
Both ramps, 1 us and 1 ms, run at every corner, and ``settle_us`` is the
worse of the two. The planted fault is run by CI at every corner; at
ff_hot the copy without start-up started by itself (67 us after the 1 us
ramp, in the first CI run of the fault), at the other four it stayed dead.

Status: fixed in the bench (built so), and kept as the fault
``bias_startup_open`` of the sign-off configuration.
