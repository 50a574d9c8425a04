# Input transitions (20 to 80%, seconds) at which `cumdelay paths --cases` times each chain at
# tt_025C_0v30 beside the corner's reference ramp of 5 us, each gated as that one is: the rest
# of the transition axis of config/cumdelay.toml, to its last value of 1 ms
corner = "tt_025C_0v30"

[[case]]
chain       = "inv_2x7"
transitions = [1e-6, 15e-6, 40e-6, 100e-6, 200e-6, 350e-6, 500e-6, 700e-6, 1e-3]

# Seven stages of inv_2 and nand2_1 with the side inputs tied high. The third stage also drives
# a nand2_1 B input and an inv_2 A input off the path (a fanout of three, their outputs open),
# and the last stage drives one more nand2_1 B input. Timed at the same transitions, within the
# wider bound of its class: paths of mixed cells with fanout at this corner.
[[path]]
name        = "inv_nand2_fanout3"
stages      = ["inv_2.A", "nand2_1.A", "inv_2.A", "nand2_1.B", "inv_2.A", "nand2_1.A", "inv_2.A"]
side        = true
fanout      = { 3 = ["nand2_1.B", "inv_2.A"] }
load        = "nand2_1.B"
transitions = [1e-6, 15e-6, 40e-6, 100e-6, 200e-6, 350e-6, 500e-6, 700e-6, 1e-3]
bound       = 0.20
reason      = """
At 0.3 V the NLDM tables, which are characterised behind straight ramps, are fast for a stage \
that a cell drives, because a cell's output has a slower tail than a ramp of the same 20 to 80% \
time. On this path at the 5 us falling input the stages behind cells are 2.6% to 21.2% short in \
OpenSTA. The worst is the nand2_1 B stage behind the fanout-of-three net: 139.38 us in ngspice, \
122.30 us behind a ramp of that net's 151.74 us into the next inv_2's pin capacitance, and \
109.84 us in OpenSTA at the 130.00 us slew that it gives the net. A path's error is the \
delay-weighted mean of its stages' errors, and that stage is beyond twice the 10% bound, so the \
class takes twice it. Characterising behind an inv_2 output's edge instead put this path at \
+10.10% at 5 us and +21.92% at 1 ms on the rising input, whose first stage takes the straight \
input ramp. The best figure is this library's, -10.11% at the 1 us falling input."""
