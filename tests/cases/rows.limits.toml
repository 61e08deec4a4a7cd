[[spec]]
name = "read_snm"
figure = "snm_read.snm_mv"
min = 60
unit = "mV"
about = "read SNM"

[[spec]]
name = "read_access"
figure = "read.t_access_ns"
max = 5.0
unit = "ns"
about = "clock to Q"

[[spec]]
name = "standby"
figure = "standby.i_standby_ua"
max = 40
unit = "uA"
about = "standby | current"

[[spec]]
name = "model_read_snm"
figure = "model.read_snm_err_mv"
max = 10
unit = "mV"
about = "model against transistors"
