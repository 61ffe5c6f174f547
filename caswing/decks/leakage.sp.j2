* caswing leakage sweep {{ device }} {{ section }} {{ temp }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100

* Gate and bulk; every drain and source sits at 0 V, so the channel carries nothing.
vg g 0 0
vb b 0 0

* One device an instance, its drain current read from its own source
{% for inst in instances %}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 0
x{{ loop.index0 }} d{{ loop.index0 }} g 0 b {{ device }} w={{ inst.width }}u l={{ inst.length }}u ng=1
{% endfor %}

.control
set num_threads=1
save {% for vector in vectors %}{{ vector }} {% endfor %}

dc vg {{ vg_start }} {{ vg_stop }} {{ vg_step }} vb {{ vb_start }} {{ vb_stop }} {{ vb_step }}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt {% for vector in vectors %}{{ vector }} {% endfor %}

.endc
.end
