# End-sense pass device over its gate rating

LX reaches the end-sense inverter through a pass NMOS. With its gate at the store, LX at -0.6 V after a flip put 5.6 V across its gate at a 5.0 V store and 5.8 V at 5.2 V. Its gate first went to the middle of the bootstrap diode chain, which floats up with BOOT during a flip. Fix: the gate sits on its own node two diode drops below the store, held by 0.1 pF, and the sense inverter is skewed low because LX then reaches it only up to about 3 V.
