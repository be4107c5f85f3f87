# KLU and the operating point

With `.option klu`, every operating point of the whole circuit failed through gmin and source stepping into ngspice's transient start, even with the reset nodesets, and so did the driver bench and the co-simulated whole circuit. Without KLU the same decks converge by plain Newton. No deck of the project asks for KLU, and the time figures in the README are taken with ngspice's default solver.
