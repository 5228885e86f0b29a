* {{ title }} of shmixer at {{ corner.name }}, written by aalsize.mixer.benches
{% for line in libraries %}
{{ line }}
{% endfor %}
.include {{ model }}
{% for path in includes %}
.include {{ path }}
{% endfor %}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
xdut vdd 0 rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n vb_lo vb_rf vb_bleed {{ cell }}

* each LO phase from its own 50 ohm source, cosine phases as sine phases plus 90 degrees
{% for name, phase in lo_phases.items() %}
v{{ name }} source_{{ name }} 0 sin(0 {{ lo_emfs[name] }} {{ f_lo }} 0 0 {{ phase }})
r{{ name }} source_{{ name }} {{ name }} {{ source_ohm }}
{% endfor %}
* RF from one 50 ohm source through an ideal 1:1 balun, the legs in antiphase
{% if rf_tones | length > 1 %}
* each tone a sine source in series on each leg
{% endif %}
{% for leg, phase in (("p", 90), ("n", 270)) %}
{% for tone in rf_tones %}
{% set suffix = "" if loop.first else loop.index %}
vrf_{{ leg }}{{ suffix }} source_rf_{{ leg }}{{ suffix }} {{ "0" if loop.last else "source_rf_" ~ leg ~ (loop.index + 1) }} sin(0 {{ tone.half }} {{ tone.frequency }} 0 0 {{ phase }})
{% endfor %}
rrf_{{ leg }} source_rf_{{ leg }} rf_{{ leg }} {{ source_ohm / 2 }}
{% endfor %}
rif if_p if_n {{ load_ohm }}

vb_lo vb_lo 0 {{ vb_lo }}
vb_rf vb_rf 0 {{ vb_rf }}
* Ideal common-mode servo on vb_bleed: an integrator of the IF mean against its target, clamped to the
* supply so that it cannot wind up while the LO is off at the operating point. The clamp diodes stay at
* 27 C, since their leakage at 125 C would pull the servo to mid-supply.
gservo 0 vb_bleed value={ {{ servo_gain }}*((v(if_p)+v(if_n))/2-{{ if_target }}) }
cservo vb_bleed 0 1p
rservo vb_bleed 0 1e9
dservo_high vb_bleed clamp_high clamp temp=27
vclamp_high clamp_high 0 {{ corner.vdd }}
dservo_low clamp_low vb_bleed clamp temp=27
vclamp_low clamp_low 0 0
.model clamp d is=1e-15 n=0.05

.options reltol=1e-4{{ " klu" if klu else "" }}
.control
set num_threads=1
save {{ saves | join(" ") }}
tran {{ step }} {{ stop }} 0 {{ step }}
write bench.raw
quit
.endc
.end
