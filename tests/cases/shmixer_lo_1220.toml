[block]
name = "shmixer"
kit = "ihp-sg13g2"
about = "The default mixer retargeted to a 1.22 GHz LO and a 2.45 GHz RF, whose closures no record holds"

[supply]
vdd_min = 1.08
vdd_typ = 1.2
vdd_max = 1.32
temp_min = -40
temp_typ = 27
temp_max = 125

[plan]
f_lo_hz = 1.22e9
f_rf_hz = 2.45e9
f_if_hz = 10e6
lo_dbm = 0.0
rf_dbm = -30.0
source_ohm = 50.0
if_load_ohm = 2000.0
twotone_hz = [2.4495e9, 2.4505e9]
twotone_dbm = -25.0

# Each target is the limit of the locked row with the margin that the sizing aims for.
[targets]
cg_db = { min = 3.0, margin = 1.0 }
iip3_dbm = { min = -6.0, margin = 1.0 }
lo_ratio_dbc = { max = -30.0, margin = 3.0 }
flo_if_dbc = { max = -30.0, margin = 3.0 }
f2lo_if_dbc = { max = -30.0, margin = 3.0 }
idd_ma = { max = 4.0, margin = 0.4 }
area_um2 = { max = 300000.0, margin = 30000.0 }
