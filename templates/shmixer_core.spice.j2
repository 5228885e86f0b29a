* shmixer_core, written by aalsize from templates/shmixer_core.spice.j2 and {{ spec_path }}
.subckt shmixer_core vdd vss rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n e_p e_n cs_p cs_n
{% for device in transistors %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} vss sg13_lv_nmos w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
* loads
XRL1 vdd if_p vss rppd w={{ load.w }}u l={{ load.l }}u b=0
XRL2 vdd if_n vss rppd w={{ load.w }}u l={{ load.l }}u b=0
* fixed capacitance at the LO drain nodes
XCE1 e_p vss cap_cmim w={{ tank_cap.w }}u l={{ tank_cap.l }}u
XCE2 e_n vss cap_cmim w={{ tank_cap.w }}u l={{ tank_cap.l }}u
* IF filter
XCIF if_p if_n cap_cmim w={{ if_cap.w }}u l={{ if_cap.l }}u
.ends shmixer_core
