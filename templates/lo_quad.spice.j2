* LO quad of sg13_lv_nmos on four ideal LO phases, written by aalsize.quad
.lib cornerMOSlv.lib mos_{{ corner }}

* the drains sit on ideal sources, so their currents are the quad's e_p and e_n currents
ve_p e_p 0 {{ drain }}
ve_n e_n 0 {{ drain }}
{% for name, phase in phases.items() %}
v{{ name }} g_{{ name }} 0 sin({{ bias }} {{ amplitude }} {{ frequency }} 0 0 {{ phase }})
{% endfor %}
xm1 e_p g_lo_0 0 0 sg13_lv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}
xm2 e_p g_lo_180 0 0 sg13_lv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}
xm3 e_n g_lo_90 0 0 sg13_lv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}
xm4 e_n g_lo_270 0 0 sg13_lv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
save i(ve_p) i(ve_n)
tran {{ step }} {{ stop }} 0 {{ step }}
write quad.raw
quit
.endc
.end
