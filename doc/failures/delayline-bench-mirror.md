# Delay line: bench current source

The first testbench fed IB_DLY from a plain PMOS mirror (W=1, L=8) on the store. With 5 V across it the output device gave 6.3 nA instead of 5 nA, because of drain-induced barrier lowering at the 0.72 V of IB_DLY, and every delay read 26% short. The testbench now uses a cascoded PMOS mirror, which delivers 5.006 nA, and it prints the bias current it measured (idle_bias_na).

The bench now takes IB_DLY from the bias block, so that no ideal source stands in for it, and prints the current that the block delivers (4.59 nA at tt). The ranges that this moved are described under Delay line: ranges at the corners and crossings.
