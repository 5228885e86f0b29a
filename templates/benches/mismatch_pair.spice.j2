* two equal sg13_lv_nmos with mismatch at {{ process }}, written by aalsize.mismatch
{{ library }}
{{ seed }}
.param vgs_bias={{ vgs }}
vg g 0 {vgs_bias}
vd d 0 {{ vds }}
{% for device in devices %}
x{{ device }} d g 0 0 sg13_lv_nmos w={{ w }}u l={{ l }}u ng={{ ng }}
{% endfor %}

.control
set num_threads=1
{% for step, vgs_step in steps %}
{% if not loop.first %}
alterparam vgs_bias={{ vgs_step }}
reset
{% endif %}
op
{% for device in devices %}
let ids_{{ device }}_{{ step }} = @n.x{{ device }}.nsg13_lv_nmos[ids]
print ids_{{ device }}_{{ step }}
{% endfor %}
{% endfor %}
quit
.endc
.end
