# AMPLIFIER SIZES
# The bias cell's window replicas copy these, so both tables read them here.
set p_unit {12.3 2.7}
set p_cascode {39 1}
set n_unit {5.4 2.8}
set n_cascode {18 1}
set n_input {45 1}
set p_input {75 1}
