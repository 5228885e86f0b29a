* .ac of shmixer's tank at {{ corner.name }}, LO off and the quad at its LO-on mean current, written by aalsize.mixer.benches
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerRES.lib res_{{ corner.res }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.include {{ model }}
{% for path in includes %}
.include {{ path }}
{% endfor %}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
xdut vdd 0 rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n vb_lo vb_rf vb_bleed shmixer
* the sources' 50 ohm with the stimulus off
{% for name in ("lo_0", "lo_90", "lo_180", "lo_270") %}
r{{ name }} {{ name }} 0 {{ source_ohm }}
{% endfor %}
rrf_p rf_p 0 {{ source_ohm / 2 }}
rrf_n rf_n 0 {{ source_ohm / 2 }}
rif if_p if_n {{ load_ohm }}
vb_lo vb_lo 0 {{ vb_lo }}
vb_rf vb_rf 0 {{ vb_rf }}
gservo 0 vb_bleed value={ {{ servo_gain }}*((v(if_p)+v(if_n))/2-{{ if_target }}) }
cservo vb_bleed 0 1p
rservo vb_bleed 0 1e9
* 1 A into e_p and out of e_n, the quad's differential current
iquad_p 0 xdut.e_p dc 0 ac 1
iquad_n 0 xdut.e_n dc 0 ac -1

.control
set num_threads=1
op
let idd = i(vdd)
print idd
save i({{ spiral }})
ac lin {{ points }} {{ start }} {{ stop }}
write ac.raw
quit
.endc
.end
