# Sizing entries that design.load must refuse. Each case replaces one device
# line of design/biquad.toml; says is a part of the message that names it.

[[bad]]
name = "w_bool"
device = "qunit.pair"
entry = "{ w = true, l = 0.5, fingers = 1 }"
says = "qunit.pair.w"

[[bad]]
name = "w_nan"
device = "qunit.pair"
entry = "{ w = nan, l = 0.5, fingers = 1 }"
says = "qunit.pair.w"

[[bad]]
name = "w_inf"
device = "qunit.tail"
entry = "{ w = inf, l = 4.0, fingers = 1 }"
says = "qunit.tail.w"

[[bad]]
name = "l_minus_inf"
device = "qunit.tail"
entry = "{ w = 0.42, l = -inf, fingers = 1 }"
says = "qunit.tail.l"

[[bad]]
name = "w_string"
device = "qunit.pair"
entry = '{ w = "0.42", l = 0.5, fingers = 1 }'
says = "qunit.pair.w"

[[bad]]
name = "w_off_grid"
device = "qunit.pair"
entry = "{ w = 0.421, l = 0.5, fingers = 1 }"
says = "qunit.pair.w"

[[bad]]
name = "l_off_grid_below_rounding"
device = "qunit.switch"
entry = "{ w = 0.42, l = 0.1502, fingers = 1 }"
says = "qunit.switch.l"

[[bad]]
name = "w_a_tenth_of_a_picometre_off"
device = "qunit.pair"
entry = "{ w = 0.4200000001, l = 0.5, fingers = 1 }"
says = "qunit.pair.w"

[[bad]]
name = "w_zero"
device = "funit.cap"
entry = "{ w = 0.0, l = 1.0, fingers = 1 }"
says = "funit.cap.w"

[[bad]]
name = "l_negative"
device = "funit.cap"
entry = "{ w = 1.2, l = -1.0, fingers = 1 }"
says = "funit.cap.l"

[[bad]]
name = "l_just_under_least"
device = "qunit.switch"
entry = "{ w = 0.42, l = 0.145, fingers = 1 }"
says = "qunit.switch.l"

[[bad]]
name = "w_just_under_least"
device = "qunit.switch"
entry = "{ w = 0.415, l = 0.15, fingers = 1 }"
says = "qunit.switch.w"

[[bad]]
name = "finger_width_under_least"
device = "funit.cap"
entry = "{ w = 0.83, l = 1.0, fingers = 2 }"
says = "funit.cap.w"

[[bad]]
name = "fingers_fraction"
device = "qunit.pair"
entry = "{ w = 0.42, l = 0.5, fingers = 1.5 }"
says = "qunit.pair.fingers"

[[bad]]
name = "fingers_float_whole"
device = "qunit.pair"
entry = "{ w = 0.42, l = 0.5, fingers = 1.0 }"
says = "qunit.pair.fingers"

[[bad]]
name = "fingers_zero"
device = "qunit.pair"
entry = "{ w = 0.42, l = 0.5, fingers = 0 }"
says = "qunit.pair.fingers"

[[bad]]
name = "fingers_bool"
device = "qunit.pair"
entry = "{ w = 0.42, l = 0.5, fingers = true }"
says = "qunit.pair.fingers"

[[bad]]
name = "split_off_grid"
device = "funit.cap"
entry = "{ w = 1.205, l = 1.0, fingers = 2 }"
says = "funit.cap.w"

[[bad]]
name = "missing_key"
device = "qunit.pair"
entry = "{ w = 0.42, l = 0.5 }"
says = "qunit.pair"

[[bad]]
name = "extra_key"
device = "qunit.pair"
entry = "{ w = 0.42, l = 0.5, fingers = 1, m = 2 }"
says = "qunit.pair"

[[bad]]
name = "not_a_table"
device = "qunit.pair"
entry = "0.42"
says = "qunit.pair"

# Sizes at the edge of each limit, which must load.
[[good]]
name = "least_sizes"
device = "qunit.switch"
entry = "{ w = 0.42, l = 0.15, fingers = 1 }"

[[good]]
name = "least_finger_width"
device = "funit.cap"
entry = "{ w = 0.84, l = 1.0, fingers = 2 }"

[[good]]
name = "three_fingers_on_grid"
device = "qunit.tail"
entry = "{ w = 1.26, l = 4, fingers = 3 }"
