# Driver bench: latches flipped by long time steps

Once the transient no longer stalled, the driver bench at tt showed flips that no detector edge had started. In one run FLIP rose in all three lanes at 163.8 µs, the moment the blanking timers ran out, with the trigger and the go signal low throughout. In another, at 230.6 µs, when the arming timer of lane r ran out, the arm latch, the flip latch and the enable of lane r all changed at a single time point 140 ns after the previous one, and the other two lanes followed a few nanoseconds later. The ENDED latch of the contact lane also cleared itself at the time point where the end-sense window closed, though its data input never moved.

Cause: ngspice's default charge tolerance (10 fC) is larger than the whole swing of a 2 to 10 fF logic node, and its default truncation tolerance allows steps of tens of nanoseconds at the edge of a long timer. A timer edge then ran through a chain of gates and latches within one step, and the Newton iteration settled several latches in the wrong state, which the step control could not see. A rerun with the same circuit and smaller steps showed none of these flips.

Fix: the bench sets chgtol=1e-16 and trtol=1, so the step control follows every logic node. With a maximum step of 500 ns the first 231 µs of the bench ran in 47 s with the arm latch setting 1 ns after its timer, and no flip that a detector edge had not started. Any whole-circuit bench that contains the driver needs the same options.
