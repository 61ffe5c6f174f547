* caswing PSP series resistance {{ device }} {{ section }} {{ temp }} C
.lib cornerMOSlv.lib {{ section }}
{% if multiplier %}
* The override must follow the .lib line, since a .param before it changes nothing and ngspice says nothing.
.param {{ multiplier }} = 0
{% endif %}
.temp {{ temp }}
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100

* Gate, and one drain bias for every length
vg g 0 0
vd d 0 {{ vd_linear }}

* One device a length, its current read through a 0 V source
{% for length in lengths %}
vi{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
{% endfor %}

.control
set num_threads=1
save {% for vector in vectors %}{{ vector }} {% endfor %}

dc vg {{ vg_start }} {{ vg_stop }} {{ vg_step }}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt {% for vector in vectors %}{{ vector }} {% endfor %}

.endc
.end
