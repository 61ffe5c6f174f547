* caswing {{ kind }} sweep {{ device }} {{ section }} {{ temp }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100

* Gate and drain
vg g 0 0
vd d 0 0

* One device a length, each drain through a 0 V source that reads its current
{% for size in instances %}
vm{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g 0 0 {{ device }} {{ size }}
{% endfor %}

.control
set num_threads=1
save {% for vector in vectors %}{{ vector }} {% endfor %}

dc vd 0 {{ vd_stop }} {{ vd_step }} vg {{ vg_start }} {{ vg_stop }} {{ vg_step }}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt {% for vector in vectors %}{{ vector }} {% endfor %}

.endc
.end
