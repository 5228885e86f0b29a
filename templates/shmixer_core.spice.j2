* shmixer_core, written by aalsize from templates/shmixer_core.spice.j2 and {{ sizes_path }}, sized from {{ specification }}
.subckt shmixer_core {{ core_ports | join(" ") }}
{% for device in transistors %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} vss sg13_lv_nmos w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
* input coupling, plus terminal on the pad
{% for input in inputs %}
{% set size = sizes[input.coupling] %}
XCC_{{ input.port }} {{ input.port }} {{ input.gate }} cap_cmim w={{ size.w }}u l={{ size.l }}u
{% endfor %}
* LO and RF bias resistors
{% for input in inputs %}
{% set size = sizes[input.bias] %}
XRB_{{ input.port }} {{ input.gate }} {{ input.bias_port }} vss rppd w={{ size.w }}u l={{ size.l }}u b=0
{% endfor %}
* loads
XRL1 vdd if_p vss rppd w={{ sizes.load.w }}u l={{ sizes.load.l }}u b=0
XRL2 vdd if_n vss rppd w={{ sizes.load.w }}u l={{ sizes.load.l }}u b=0
* bleeders
{% for device in bleeders %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} vdd sg13_lv_pmos w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{% endfor %}
* fixed capacitance at the LO drain nodes
XCE1 e_p vss cap_cmim w={{ sizes.tank_cap.w }}u l={{ sizes.tank_cap.l }}u
XCE2 e_n vss cap_cmim w={{ sizes.tank_cap.w }}u l={{ sizes.tank_cap.l }}u
* IF filter
XCIF if_p if_n cap_cmim w={{ sizes.if_cap.w }}u l={{ sizes.if_cap.l }}u
.ends shmixer_core
