# Rows for the crossings table's tests, shaped like the project's own limits file

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "residue"
figure = "residue.residue_db"
max = -20
unit = "dB"
about = "Low-band residue at 2 MHz"

[[spec]]
name = "residue_mismatch"
figure = "residue.residue_db"
max = -20
unit = "dB"
samples = 3
about = "Low-band residue at 2 MHz, under mismatch"

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_ns"
max = 1000
unit = "ns"
about = "Wake-up from pd release"

[[spec]]
name = "wakeup_fast"
figure = "wakeup.t_wake_ns"
max = 300
unit = "ns"
stretch = true
about = "Wake-up as above, stretch"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 4
unit = "mA"
corners = ["tt"]
reason = "the limit is set at the typical corner alone"
about = "Supply current, enabled"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -34
unit = "dBc"
about = "Low-band THD at 5 MHz"
