# Input transitions (20 to 80%, seconds) at which `cumdelay paths --corner tt_025C_1v80 --cases`
# times each chain beside the corner's reference ramp of 50 ps, each gated as that one is: the
# inv_2 transition axis of the 1.8 V library (the kit's index values, to the pin's max_transition
# of 1.5 ns) and two points between them
corner = "tt_025C_1v80"

[[case]]
chain       = "inv_2x7"
transitions = [
    0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.08780345e-9, 0.122474e-9, 0.2023925e-9, 0.282311e-9,
    0.466527e-9, 0.650743e-9, 0.86305725e-9, 1.0e-9, 1.0753715e-9, 1.25e-9, 1.28768575e-9, 1.5e-9,
]
