
# The RF input capacitance row of the locked limits, which the fixture's run did not print
[[spec]]
name = "rf_input_capacitance"
figure = "conversion.rf_cin_ff"
max = 100
unit = "fF"
