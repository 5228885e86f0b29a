# the probes of doc/shmixer_coupling.toml, which aalsize coupling (make coupling) wrote from specs/shmixer.toml
specification = "specs/shmixer.toml"
devices_sha256 = "165b2c0d3ca834c8ffd1ba43f6ef970f0e0730ef2fdd7a48e4d1287859b3c503"
corner = "tt"
vb_lo = 0.2286
probe_ff = 2.0
plain_dbc = -139.0
half_degree_dbc = -45.71

# the LO ratio in dBc with no phase error and each probe alone

[probed_dbc.e_p]
gate_lo_0 = -42.74
input_lo_0 = -42.43
gate_lo_90 = -48.1
input_lo_90 = -48.69

[probed_dbc.e_n]
gate_lo_0 = -48.1
input_lo_0 = -48.69
gate_lo_90 = -42.74
input_lo_90 = -42.44

[probed_dbc.cs_p]
gate_lo_0 = -45.86
input_lo_0 = -45.4
gate_lo_90 = -49.11
input_lo_90 = -50.08

[probed_dbc.cs_n]
gate_lo_0 = -49.11
input_lo_0 = -50.08
gate_lo_90 = -45.86
input_lo_90 = -45.4

[probed_dbc.g_rf_p]
gate_lo_0 = -63.86
input_lo_0 = -63.71
gate_lo_90 = -63.86
input_lo_90 = -63.71

[probed_dbc.g_rf_n]
gate_lo_0 = -63.86
input_lo_0 = -63.71
gate_lo_90 = -63.86
input_lo_90 = -63.71

[probed_dbc.rf_p]
gate_lo_0 = -58.1
input_lo_0 = -62.95
gate_lo_90 = -58.1
input_lo_90 = -62.95

[probed_dbc.rf_n]
gate_lo_0 = -58.1
input_lo_0 = -62.95
gate_lo_90 = -58.1
input_lo_90 = -62.95

[probed_dbc.if_p]
gate_lo_0 = -63.82
input_lo_0 = -64.99
gate_lo_90 = -63.82
input_lo_90 = -64.99

[probed_dbc.if_n]
gate_lo_0 = -63.82
input_lo_0 = -64.99
gate_lo_90 = -63.82
input_lo_90 = -64.99

[probed_dbc.load]
gate_lo_0 = -58.09
input_lo_0 = -67.01
gate_lo_90 = -58.1
input_lo_90 = -67.01

# the IF residues in dBc, their targets, and the residues with no probe and with each probe alone
[residue_target_dbc]
flo_if_dbc = -33.0
f2lo_if_dbc = -33.0

[residue_plain_dbc]
flo_if_dbc = -144.67
f2lo_if_dbc = -149.08

[residue_probed_dbc.if_p]
gate_lo_0_flo_if_dbc = -41.18
gate_lo_0_f2lo_if_dbc = -73.94
input_lo_0_flo_if_dbc = -40.48
input_lo_0_f2lo_if_dbc = -77.74
gate_lo_90_flo_if_dbc = -41.18
gate_lo_90_f2lo_if_dbc = -73.94
input_lo_90_flo_if_dbc = -40.48
input_lo_90_f2lo_if_dbc = -77.73

[residue_probed_dbc.if_n]
gate_lo_0_flo_if_dbc = -41.18
gate_lo_0_f2lo_if_dbc = -73.94
input_lo_0_flo_if_dbc = -40.48
input_lo_0_f2lo_if_dbc = -77.73
gate_lo_90_flo_if_dbc = -41.18
gate_lo_90_f2lo_if_dbc = -73.94
input_lo_90_flo_if_dbc = -40.48
input_lo_90_f2lo_if_dbc = -77.74
