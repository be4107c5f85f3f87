# Bootstrap diodes conducting back into the store

The bootstrap is charged through three diode-connected PMOS in series from the store. With each n-well tied to the device's store-side terminal, the drain-to-well junctions were forward biased as soon as BOOT rode more than three junction drops above the store during a contact flip. BOOT was held near the store plus 2.8 V and the bootstrap lost charge into the store. Fix: each n-well is tied to the BOOT side of its device, so every junction and channel is reverse biased while BOOT is lifted, and the diodes conduct only while the bootstrap is recharged.
