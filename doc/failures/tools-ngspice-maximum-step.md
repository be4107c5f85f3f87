# Transient step bounded by the print step

The driver bench was first written as `tran 2n 850u`. ngspice bounds the internal step by the smaller of TSTEP and a fiftieth of the span, so the run was held to 2 ns steps and took 145,000 points for the first 290 us. Decks now give a TSTEP of 50 ns or more and leave the step to the truncation-error control.
