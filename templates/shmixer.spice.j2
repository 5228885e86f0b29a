* shmixer, written by aalsize from templates/shmixer.spice.j2 and {{ spec_path }}
.subckt shmixer vdd vss rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n
Xcore vdd vss rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n e_p e_n cs_p cs_n shmixer_core
* tuning inductors, left lead first
{% for left, right in spiral_ends %}
XLE{{ loop.index }} {{ left }} {{ right }} vss inductor2 w={{ le.w }}u s={{ le.s }}u d={{ le.d }}u nr_r={{ le.nr_r }}
{% endfor %}
.ends shmixer
