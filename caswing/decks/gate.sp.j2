* caswing {{ kind }} sweep {{ device }} {{ section }} {{ temp }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100

* Gate, and the selector of drain and body bias
vg g 0 0
vsel sel 0 0
bb b 0 V = {{ bulk_expression }}

* One device an instance, each drain set from the selector
{% for size in instances %}
bd{{ loop.index0 }} d{{ loop.index0 }} 0 V = {{ drain_expression }}
x{{ loop.index0 }} d{{ loop.index0 }} g 0 b {{ device }} {{ size }}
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
