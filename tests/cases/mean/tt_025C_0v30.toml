# cumdelay mean-library check points, corner tt_025C_0v30. Each point is (input transition
# in s, output load in F) and lies off the mean library's grid in both axes, clear of its
# midpoints; 0.99 of the last transition and 0.985 of the last load sit in the last intervals.
# `cumdelay mean --check` runs ngspice at every point and seed and compares the sample means
# with the library's interpolated tables.

corner = "tt_025C_0v30"

[[arc]]
cell   = "inv_2"
label  = "A"
points = [
    [1.37e-6, 6.7e-16],
    [2.37e-6, 4.3e-14],
    [3.7e-6,  2.61e-15],
    [8.3e-6,  1.43e-14],
    [1.93e-5, 5.07e-14],
    [3.17e-5, 1.23e-15],
    [5.83e-5, 8.3e-15],
    [1.17e-4, 3.9e-14],
    [2.37e-4, 3.7e-15],
    [4.41e-4, 1.93e-14],
    [6.37e-4, 5.91e-14],
    [7.9e-4,  2.83e-14],
    [8.9e-4,  8.1e-16],
    [9.9e-4,  1.23e-14],
    [9.9e-4,  5.91e-14],
]

[[arc]]
cell   = "nand2_1"
label  = "A"
points = [
    [1.37e-6, 6.7e-16],
    [2.37e-6, 4.3e-14],
    [3.7e-6,  2.61e-15],
    [8.3e-6,  1.43e-14],
    [1.93e-5, 5.07e-14],
    [3.17e-5, 1.23e-15],
    [5.83e-5, 8.3e-15],
    [1.17e-4, 3.9e-14],
    [2.37e-4, 3.7e-15],
    [4.41e-4, 1.93e-14],
    [6.37e-4, 5.91e-14],
    [7.9e-4,  2.83e-14],
    [8.9e-4,  8.1e-16],
    [9.9e-4,  1.23e-14],
    [9.9e-4,  5.91e-14],
]

[[arc]]
cell   = "nand2_1"
label  = "B"
points = [
    [1.37e-6, 6.7e-16],
    [2.37e-6, 4.3e-14],
    [3.7e-6,  2.61e-15],
    [8.3e-6,  1.43e-14],
    [1.93e-5, 5.07e-14],
    [3.17e-5, 1.23e-15],
    [5.83e-5, 8.3e-15],
    [1.17e-4, 3.9e-14],
    [2.37e-4, 3.7e-15],
    [4.41e-4, 1.93e-14],
    [6.37e-4, 5.91e-14],
    [7.9e-4,  2.83e-14],
    [8.9e-4,  8.1e-16],
    [9.9e-4,  1.23e-14],
    [9.9e-4,  5.91e-14],
]
