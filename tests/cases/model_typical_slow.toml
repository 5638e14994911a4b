# Model parameters and transistor ones counts at typical in slow mode, from
#   signoff sim signoff/fagusdelta.toml agreement --corner typical --at dc_input=-0.8
#   signoff sim signoff/fagusdelta.toml agreement --corner typical --at dc_input=0.8
# (extracted integrator core, other blocks as schematics). The two runs made the same
# parameters. The gain table is the amplifier's DC transfer sampled at 17 output levels,
# which gives the same model counts as the full table. The deck then counted from
# cycle 32, so the model skips 32 cycles here.

[transistor]
dc_input = [-0.8, 0.8]
ones     = [27, 231]

[model]
skip          = 32
ones          = [26, 231]
model_error   = [0.003906, 0.0]

[parameters]
vdd               = 0.85
temperature       = 27.0
cs                = 104.26e-15
cf                = 417.03e-15
ch                = 417.03e-15
c_comparator      = 20.25e-15
trip              = 0.4972
step_gain         = 0.2187
centre            = 0.4314
memory            = 0.01078
integrator_offset = 0.00304
comparator_offset = 0.00100
dac_high          = 0.8500
dac_low           = 0.000017
amplifier_noise   = 0.000463
levels            = [0.044, 0.091, 0.139, 0.187, 0.234, 0.282, 0.330, 0.377, 0.425, 0.473, 0.520, 0.568, 0.616, 0.663, 0.711, 0.759, 0.806]
gains             = [2.25, 14.37, 32.43, 41.40, 45.06, 46.56, 46.97, 46.72, 45.87, 44.33, 41.90, 37.94, 31.83, 23.29, 13.69, 6.51, 2.19]
