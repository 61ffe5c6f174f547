* caswing capacitance sweep {{ device }} {{ section }} {{ temp }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100

* Gate, and the drain set from the selector
vg g 0 0
vsel sel 0 0
bd d 0 V = {{ drain_expression }}

* Every instance on the shared gate and drain, source and bulk at 0
{% for inst in instances %}
x{{ loop.index0 }} d g 0 0 {{ device }} w={{ inst.width }}u l={{ inst.length }}u ng=1
{% endfor %}

.control
set num_threads=1
save {% for vector in vectors %}{{ vector }} {% endfor %}

dc vg 0 {{ vg_stop }} {{ vg_step }} vsel 0 {{ selector_stop }} 1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt {% for vector in vectors %}{{ vector }} {% endfor %}

.endc
.end
