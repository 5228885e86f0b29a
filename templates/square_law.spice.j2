* one sg13_lv_nmos swept about its bias, for the square-law fit of aalsize.quad
.lib cornerMOSlv.lib mos_{{ corner }}

vd d 0 {{ drain }}
vg g 0 {{ bias }}
xm1 d g 0 0 sg13_lv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}

.control
set num_threads=1
save i(vd) v(g)
dc vg {{ start }} {{ stop }} {{ step }}
write sweep.raw
quit
.endc
.end
