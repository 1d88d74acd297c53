* muster-card Gummel symmetry {{ family }}
{% for line in model_lines %}{{ line }}
{% endfor %}.option gmin={{ gmin }} itl1=500 itl2=200 reltol=1e-6
.temp {{ temperature }}

* Vd = +Vx and Vs = -Vx through 0 V sources, body at zero, one instance per case and Vx
{% for point in points %}
vd{{ loop.index }} nd{{ loop.index }} 0 {{ point.vx }}
vmd{{ loop.index }} nd{{ loop.index }} d{{ loop.index }} 0
vs{{ loop.index }} ns{{ loop.index }} 0 {{ point.vs }}
vms{{ loop.index }} ns{{ loop.index }} s{{ loop.index }} 0
vg{{ loop.index }} g{{ loop.index }} 0 {{ point.vg }}
x{{ loop.index }} d{{ loop.index }} g{{ loop.index }} s{{ loop.index }} 0 {{ device }} {{ point.parameters }}
{% endfor %}
{% for chunk in saves %}.save {{ chunk }}
{% endfor %}
.op
.end
