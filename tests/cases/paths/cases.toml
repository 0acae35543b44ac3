# Designs of the tests of etlow paths.

[side_state]
file = "side_state.v"
synthesise = false

[overloaded]
file = "overloaded.v"
synthesise = false

[overloaded_declared]
file = "overloaded.v"
top = "overloaded"
synthesise = false
only = ["tt_025C_1v80"]
reason = "it is a case of the tests"

[side_state_declared]
file = "side_state.v"
top = "side_state"
synthesise = false
only = ["tt_025C_1v80"]
reason = "it is a case of the tests"

[passthrough]
file = "passthrough.v"
synthesise = true

[assign_through]
file = "assign.v"
synthesise = false
