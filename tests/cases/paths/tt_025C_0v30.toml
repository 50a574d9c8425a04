# Input transitions (20 to 80%, seconds) at which `cumdelay paths --cases` times each chain at
# tt_025C_0v30 beside the corner's reference ramp of 5 us, each gated as that one is: the rest
# of the transition axis of config/cumdelay.toml, to its last value of 1 ms
corner = "tt_025C_0v30"

[[case]]
chain       = "inv_2x7"
transitions = [1e-6, 15e-6, 40e-6, 100e-6, 200e-6, 350e-6, 500e-6, 700e-6, 1e-3]

# Seven stages of inv_2 and nand2_1 with the side inputs tied high. The third stage also drives
# a nand2_1 B input and an inv_2 A input off the path (a fanout of three, their outputs open),
# and the last stage drives one more nand2_1 B input. Timed at the same transitions.
[[path]]
name        = "inv_nand2_fanout3"
stages      = ["inv_2.A", "nand2_1.A", "inv_2.A", "nand2_1.B", "inv_2.A", "nand2_1.A", "inv_2.A"]
side        = true
fanout      = { 3 = ["nand2_1.B", "inv_2.A"] }
load        = "nand2_1.B"
transitions = [1e-6, 15e-6, 40e-6, 100e-6, 200e-6, 350e-6, 500e-6, 700e-6, 1e-3]
