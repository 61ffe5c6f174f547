* caswing constant-current sweep {{ device }} {{ section }} {{ temp }} C
{% if added %}
* {{ added }} ohm added in series at source and drain
{% endif %}
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100

* Gate, and the probe whose current every drain is forced to
vg g 0 0
vp p 0 {{ vd_linear }}
xp p g 0 0 {{ device }} w={{ width }}u l={{ probe_length }}u ng=1

* One device a length, its drain driven by a copy of the probe current
{% for length in lengths %}
f{{ loop.index0 }} d{{ loop.index0 }} 0 vp 1
{% if added %}
rd{{ loop.index0 }} d{{ loop.index0 }} di{{ loop.index0 }} {{ added }}
rs{{ loop.index0 }} si{{ loop.index0 }} 0 {{ added }}
x{{ loop.index0 }} di{{ loop.index0 }} g si{{ loop.index0 }} 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
{% else %}
x{{ loop.index0 }} d{{ loop.index0 }} g 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
{% endif %}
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
