# KLU and the operating point

With `.option klu`, every operating point of the whole circuit failed through gmin and source stepping into ngspice's transient start, even with the reset nodesets, and so did the driver bench and the co-simulated whole circuit. Without KLU the same decks converge by plain Newton. No deck of the project asks for KLU, and the time figures in the README are taken with ngspice's default solver.

With the reset nodesets and the hardened driver, KLU's operating point of the co-simulated whole circuit converges through true gmin stepping (gain, detection, overvoltage and quiescent decks at tt), and every transient deck of those benches now asks for KLU. The flip deck, whose tracker is in transistors and whose legs start from .ic values, still fell back to a transient start under KLU (tt, `signoff sim signoff/fogflip.toml flip`), so it keeps the default solver. Because a fallback is silent, the gain bench, the detection post script and the quiescent bench's post script (benches/start_check.py) fail a run whose log shows 'Transient op started', and the overvoltage bench already did. The op bench, which judges the reset operating point itself (row reset_op), keeps the default solver.
