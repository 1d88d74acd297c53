* {{ cell }}: NLDM characterisation, {{ model }} models, corner {{ corner }}
{{ model_lines }}
.include {{ netlist }}
.temp {{ temperature }}
.option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12

* supplies
{% for pin, volts in supplies -%}
vsup_{{ pin }} {{ pin }} 0 {{ volts }}
{% endfor %}
* inputs and loads
{% for pin in inputs -%}
vin_{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor -%}
{% for pin in outputs -%}
cload_{{ pin }} {{ pin }} 0 1e-15
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set filetype=binary
set appendwrite
{% for run in runs -%}
{% for line in run.alters -%}
{{ line }}
{% endfor -%}
tran {{ run.step }} {{ run.stop }} 0 {{ run.tmax }}
write out.raw {{ probes }}
destroy all
{% endfor -%}
* leakage at a small gmin, since the default one carries as much as the cell's own leakage
option gmin=1e-15
{% for state in states -%}
{% for line in state.alters -%}
{{ line }}
{% endfor -%}
op
write out.raw {{ probes }}
destroy all
{% endfor -%}
quit
.endc
.end
