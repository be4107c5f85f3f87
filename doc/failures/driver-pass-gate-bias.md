# Driver: end-sense pass gate at the store

The end sense reads LX through an NMOS whose gate was meant to sit two diode drops below the store, so that the device sees less than 5.5 V with LX 0.6 V below ground. The two diode-connected PMOS carried no current, so their drops fell to almost nothing and the gate rested at the store. The corrected stress measure of the driver bench read 5.0 V from gate to LX at tt and 5.2 V at fast_hot with LX only at ground, which leaves no margin for the lower clamp.

Fix: a 5 nA sink mirrored from the driver's bias reference keeps the diodes conducting. The pass gate now rests at 3.6 V at tt (2.9 V at slow_cold, 4.2 V at fast_hot), the sense node still reaches 2.0 V at slow_cold, and ENDED reads correctly at every corner. The sink adds 5 nA to the driver's idle current.
