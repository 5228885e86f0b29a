* shmixer, written by aalsize from templates/shmixer.spice.j2 and {{ sizes_path }}, sized from {{ specification }}
.subckt shmixer {{ top_ports | join(" ") }}
Xcore {{ core_ports | join(" ") }} shmixer_core
* tuning inductors, left lead first
{% for left, right in spiral_ends %}
XLE{{ loop.index }} {{ left }} {{ right }} vss inductor2 w={{ sizes.le.w }}u s={{ sizes.le.s }}u d={{ sizes.le.d }}u nr_r={{ sizes.le.nr_r }}
{% endfor %}
.ends shmixer
