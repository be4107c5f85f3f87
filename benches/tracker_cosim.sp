tracker co-simulation: transistor tracker and icarus tracker on the same inputs

.option klu

* icarus netlist, built by make from the synthesised tracker
* The output delay is held at the maximum step (5 ns), so Icarus's outputs never truncate a
* step. A truncated step that then fails takes ngspice back behind Icarus ('time reversal').
.model tracker_vvp d_cosim(simulation="ivlng" delay=5n sim_args=["$ROOT/build/logic/tracker_cosim.vvp"])

* vddl, one feed for each tracker so that neither sees the other's supply current
vvddl vddl_src 0 pwl(0 0 100n {vddl})
rvddl_gates vddl_src vddl_gates 10
rvddl_cosim vddl_src vddl_cosim 10

* reset held until vddl_ok and rst_n rise, then dropped again by vddl_ok after the tenth strobe
vok ok_src 0 pwl(0 0 300n 0 301n {vddl} 3020n {vddl} 3021n 0 3120n 0
+ 3121n {vddl})
vrst rst_src 0 pwl(0 0 500n 0 501n {vddl})

* one strobe every 200 ns from 1 us, with side and ended set 60 ns ahead of it
vstrobe strobe_src 0 pwl(0 0 1060n 0 1061n {vddl} 1110n {vddl} 1111n 0 1260n 0
+ 1261n {vddl} 1310n {vddl} 1311n 0 1460n 0 1461n {vddl} 1510n {vddl}
+ 1511n 0 1660n 0 1661n {vddl} 1710n {vddl} 1711n 0 1860n 0
+ 1861n {vddl} 1910n {vddl} 1911n 0 2060n 0 2061n {vddl} 2110n {vddl}
+ 2111n 0 2260n 0 2261n {vddl} 2310n {vddl} 2311n 0 2460n 0
+ 2461n {vddl} 2510n {vddl} 2511n 0 2660n 0 2661n {vddl} 2710n {vddl}
+ 2711n 0 2860n 0 2861n {vddl} 2910n {vddl} 2911n 0 3260n 0
+ 3261n {vddl} 3310n {vddl} 3311n 0 3460n 0 3461n {vddl} 3510n {vddl}
+ 3511n 0 3660n 0 3661n {vddl} 3710n {vddl} 3711n 0 3860n 0
+ 3861n {vddl} 3910n {vddl} 3911n 0 4060n 0 4061n {vddl} 4110n {vddl}
+ 4111n 0 4260n 0 4261n {vddl} 4310n {vddl} 4311n 0 4460n 0
+ 4461n {vddl} 4510n {vddl} 4511n 0 4660n 0 4661n {vddl} 4710n {vddl}
+ 4711n 0 4860n 0 4861n {vddl} 4910n {vddl} 4911n 0)
vside side_src 0 pwl(0 0 1200n 0 1201n {vddl} 1400n {vddl} 1401n 0 1800n 0
+ 1801n {vddl} 2000n {vddl} 2001n 0 2400n 0 2401n {vddl} 2800n {vddl}
+ 2801n 0 3200n 0 3201n {vddl} 4000n {vddl} 4001n 0)
vended ended_src 0 pwl(0 0 1200n 0 1201n {vddl} 1400n {vddl} 1401n 0 1600n 0
+ 1601n {vddl} 1800n {vddl} 1801n 0 2200n 0 2201n {vddl} 2600n {vddl}
+ 2601n 0 3200n 0 3201n {vddl} 4000n {vddl} 4001n 0)

* level-shifter output impedance, one resistor for each tracker
rstrobe_gates strobe_src strobe_gates 10k
rrst_gates rst_src rst_gates 10k
rok_gates ok_src ok_gates 10k
rside_gates side_src side_gates 10k
rended_gates ended_src ended_gates 10k
rstrobe_cosim strobe_src strobe_cosim 10k
rrst_cosim rst_src rst_cosim 10k
rok_cosim ok_src ok_cosim 10k
rside_cosim side_src side_cosim 10k
rended_cosim ended_src ended_cosim 10k

xgates strobe_gates rst_gates ok_gates side_gates ended_gates
+ ga0 ga1 ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 vddl_gates 0 tracker
xcosim strobe_cosim rst_cosim ok_cosim side_cosim ended_cosim
+ ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 vddl_cosim 0 tracker_cosim

* delay-line code select gates and the wire to them
.subckt code_load IN VDDL VSS
xp out IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire IN VSS 10f
.ends code_load
xlga0 ga0 vddl_gates 0 code_load
xlga1 ga1 vddl_gates 0 code_load
xlga2 ga2 vddl_gates 0 code_load
xlga3 ga3 vddl_gates 0 code_load
xlga4 ga4 vddl_gates 0 code_load
xlga5 ga5 vddl_gates 0 code_load
xlgb0 gb0 vddl_gates 0 code_load
xlgb1 gb1 vddl_gates 0 code_load
xlgb2 gb2 vddl_gates 0 code_load
xlgb3 gb3 vddl_gates 0 code_load
xlgb4 gb4 vddl_gates 0 code_load
xlgb5 gb5 vddl_gates 0 code_load
xlca0 ca0 vddl_cosim 0 code_load
xlca1 ca1 vddl_cosim 0 code_load
xlca2 ca2 vddl_cosim 0 code_load
xlca3 ca3 vddl_cosim 0 code_load
xlca4 ca4 vddl_cosim 0 code_load
xlca5 ca5 vddl_cosim 0 code_load
xlcb0 cb0 vddl_cosim 0 code_load
xlcb1 cb1 vddl_cosim 0 code_load
xlcb2 cb2 vddl_cosim 0 code_load
xlcb3 cb3 vddl_cosim 0 code_load
xlcb4 cb4 vddl_cosim 0 code_load
xlcb5 cb5 vddl_cosim 0 code_load

.control
save v(vddl_src) v(side_src) v(strobe_src) v(ended_src) v(side_gates) v(side_cosim) v(strobe_gates) v(strobe_cosim)
+ v(ended_gates) v(ended_cosim)
+ v(ga0) v(ga1) v(ga2) v(ga3) v(ga4) v(ga5) v(gb0) v(gb1) v(gb2) v(gb3) v(gb4) v(gb5)
+ v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5) v(cb0) v(cb1) v(cb2) v(cb3) v(cb4) v(cb5)
tran 5n 5u 0 5n
rusage time totiter traniter

let half = v(vddl_src)[length(v(vddl_src)) - 1] / 2
let gates_a = (v(ga0) gt half) + 2 * (v(ga1) gt half) + 4 * (v(ga2) gt half) + 8 * (v(ga3) gt half) + 16 * (v(ga4) gt half) + 32 * (v(ga5) gt half)
let gates_b = (v(gb0) gt half) + 2 * (v(gb1) gt half) + 4 * (v(gb2) gt half) + 8 * (v(gb3) gt half) + 16 * (v(gb4) gt half) + 32 * (v(gb5) gt half)
let differ = ((v(ga0) gt half) ne (v(ca0) gt half)) + ((v(ga1) gt half) ne (v(ca1) gt half)) + ((v(ga2) gt half) ne (v(ca2) gt half))
+ + ((v(ga3) gt half) ne (v(ca3) gt half)) + ((v(ga4) gt half) ne (v(ca4) gt half)) + ((v(ga5) gt half) ne (v(ca5) gt half))
+ + ((v(gb0) gt half) ne (v(cb0) gt half)) + ((v(gb1) gt half) ne (v(cb1) gt half)) + ((v(gb2) gt half) ne (v(cb2) gt half))
+ + ((v(gb3) gt half) ne (v(cb3) gt half)) + ((v(gb4) gt half) ne (v(cb4) gt half)) + ((v(gb5) gt half) ne (v(cb5) gt half))

* codes that the rtl gives for this sequence, sampled 10 ns before each side change
* A failed measure keeps its old value, so each one is preset to a value that counts as wrong.
compose sample_times values 1190n 1390n 1590n 1790n 1990n 2190n 2390n 2590n 2790n 2990n
+ 3390n 3590n 3790n 3990n 4190n 4390n 4590n 4790n 4990n
compose expect_a values 36 36 44 40 40 42 41 41 41 42 28 28 28 28 36 44 52 60 63
compose expect_b values 25 17 17 17 21 21 21 19 20 20 17 9 1 0 0 0 0 0 0

let wrong = 0
let index = 0
while index < length(sample_times)
  let at = sample_times[index]
  let strobe_mismatch = 12
  let code_a_gates = -1
  let code_b_gates = -1
  meas tran strobe_mismatch find differ at=$&at
  meas tran code_a_gates find gates_a at=$&at
  meas tran code_b_gates find gates_b at=$&at
  let wrong = wrong + (code_a_gates ne expect_a[index]) + (code_b_gates ne expect_b[index])
  echo "mismatches = $&strobe_mismatch"
  let index = index + 1
end
echo "strobes = $&index"
echo "wrong_codes = $&wrong"

* edges at the inputs, which show whether the co-simulated tracker loads them as the gates do
meas tran side_gates_delay trig v(side_src) val=$&half rise=1 targ v(side_gates) val=$&half rise=1
meas tran side_cosim_delay trig v(side_src) val=$&half rise=1 targ v(side_cosim) val=$&half rise=1
meas tran strobe_gates_delay trig v(strobe_src) val=$&half rise=1 targ v(strobe_gates) val=$&half rise=1
meas tran strobe_cosim_delay trig v(strobe_src) val=$&half rise=1 targ v(strobe_cosim) val=$&half rise=1
meas tran ended_gates_delay trig v(ended_src) val=$&half rise=1 targ v(ended_gates) val=$&half rise=1
meas tran ended_cosim_delay trig v(ended_src) val=$&half rise=1 targ v(ended_cosim) val=$&half rise=1
let side_gates_ns = side_gates_delay * 1e9
let side_cosim_ns = side_cosim_delay * 1e9
let strobe_gates_ns = strobe_gates_delay * 1e9
let strobe_cosim_ns = strobe_cosim_delay * 1e9
let ended_gates_ns = ended_gates_delay * 1e9
let ended_cosim_ns = ended_cosim_delay * 1e9
echo "side_gates_ns = $&side_gates_ns"
echo "side_cosim_ns = $&side_cosim_ns"
echo "strobe_gates_ns = $&strobe_gates_ns"
echo "strobe_cosim_ns = $&strobe_cosim_ns"
echo "ended_gates_ns = $&ended_gates_ns"
echo "ended_cosim_ns = $&ended_cosim_ns"
.endc
.end
