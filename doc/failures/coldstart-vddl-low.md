# Cold start: VDDL low at power-good

In the cold-start deck at tt (make coldstart, schematic), PG rose at 4.58 ms with the store above 4.5 V, but VDDL had only reached 1.06 V by then. The cause is not known yet, and the row stays pending until it is.
