* caswing speed benchmark, {{ stages }}-stage {{ cell }} chain on {{ model }}
{{ models_line }}
.temp {{ temp }}
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100

vdd vdd 0 {{ vdd }}
vin n0 0 pulse(0 {{ vdd }} {{ delay }} {{ edge }} {{ edge }} {{ width }} {{ period }})

* The compiled model has no charges yet, so every driven node carries the same capacitor on both models.
{% for stage in range(1, stages + 1) %}
{{ letter }}{{ stage }}n n{{ stage }} n{{ stage - 1 }} 0 0 {{ nmos }} w={{ nmos_width }}u l={{ length }}u ng=1
{{ letter }}{{ stage }}p n{{ stage }} n{{ stage - 1 }} vdd vdd {{ pmos }} w={{ pmos_width }}u l={{ length }}u ng=1
c{{ stage }} n{{ stage }} 0 {{ node_capacitance }}
{% endfor %}
cload n{{ stages }} 0 {{ load_capacitance }}

.control
{% if osdi %}
pre_osdi {{ osdi }}
{% endif %}
set num_threads=1
save {% for vector in vectors %}{{ vector }} {% endfor %}

tran {{ step }} {{ stop }} 0 {{ max_step }}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt {% for vector in vectors %}{{ vector }} {% endfor %}

rusage all
.endc
.end
