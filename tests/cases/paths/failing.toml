# Designs of one run of etlow paths: a failing design between two good ones.

[first]
file = "side_state.v"
top = "side_state"
synthesise = false

[assign_through]
file = "assign.v"
synthesise = false

[last]
file = "side_state.v"
top = "side_state"
synthesise = false
