# Driver bench: measures that could not fail

The first driver bench reported nothing useful even where the circuit worked. Its measures in the control section used {vdd/2}, which ngspice does not expand there, so every timer measure failed, and the largest stresses were taken with max([a, b]), which ngspice cannot parse. The pass-device stress was read at the bootstrap diode node instead of the pass gate. A flip with no detector edge would only have shown as a negative delay, and lane r counted a misplaced flip twice as refused. The step was also forced to 2 ns by the transient's print step.

Fix: the supply is passed to the control section with .csparam, the stresses are gathered with vecmax, and the pass stress is the pass gate less LX. Flips are counted on their rising edges in every lane (one in lane c, one in lane s, and in lane r one switch closure in each accepted window, every other closure counted as refused). ENDED must hold from the end of its window to the end of the run, and the separated lane's gate drive must stay off from 100 ns after its flip. The print step is 500 ns, which leaves the step to the simulator's error control.
