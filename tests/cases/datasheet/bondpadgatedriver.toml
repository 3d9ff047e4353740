# Test input for tests/test_datasheet.py: the macro's limits with stand-ins for its own rows
include = "signoff/bondpadgatedriver.limits.toml"

[[spec]]
name = "d_error_ps"
figure = "model.d_error_ps"
max = 60
unit = "ps"
about = "Largest difference of the model's distortion from the transistors' at codes 0, 3 and 7"

[[spec]]
name = "bias_open"
figure = "bias_open.errors"
max = 0
about = "Missed edges of the PWM test pattern with nothing driving ibias"
