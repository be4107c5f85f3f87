# Driver: flip latch, timers and blanking

In the first whole-circuit runs the sequencer fired in bursts, once raised FLIP with no detector edge, and did not always close the switch. A reading of the netlist and short flip-path decks found the causes. The switch gate's 190 kohm keeper drained the bootstrap with a 4 us time constant. The current-starved timers lost their timing charge to the sink's drain node at once, so they ran 5 to 15 times short and the end-sense window closed before LX could move. A refused detector edge stayed pending as a level and fired the moment blanking ended. The timers gave no delay at power-up, and the big sinks of the short timers kicked the shared 5 nA bias node at every flip, so blanking ran long.

Fix: the driver was rewritten. Timers of 100 ns to 1 us are RC delays through kit poly resistors into 0.5 to 1 pF MIM capacitors, and only the 20 us arming and 50 us blanking timers are starved from the bias, whose node carries 1 pF. A detector edge disarms its side 150 ns later whether or not a flip was accepted, so a refused edge is dropped. Arming, blanking and every latch are held in their idle state while the logic rail is not good or RST_N is low. The keeper is a 10 Mohm kit resistor against a 30 pF bootstrap. The driver bench (benches/driver.sp) drives FIRE, DONE, CLAMPING and FLIP_EN from bench sources into three copies of the driver with their flip switches and the harvester ringing through the inductor, and prints every timer, the gate drive over a 12.5 us flip, the end sense in both directions and the flips made in the refused-trigger cases.
