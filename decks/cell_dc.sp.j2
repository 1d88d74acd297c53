* {{ cell }}: switching voltage of each arc, {{ model }} models, corner {{ corner }}
{{ model_lines }}
.include {{ netlist }}
.temp {{ temperature }}
.option reltol=1e-6

* supplies
{% for pin, volts in supplies -%}
vsup_{{ pin }} {{ pin }} 0 {{ volts }}
{% endfor %}
* inputs, and the outputs left open
{% for pin in inputs -%}
vin_{{ pin }} {{ pin }} 0 0
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set filetype=binary
set appendwrite
{% for sweep in sweeps -%}
{% for line in sweep.alters -%}
{{ line }}
{% endfor -%}
dc vin_{{ sweep.pin }} 0 {{ voltage }} {{ step }}
write out.raw v({{ sweep.output }}) v({{ sweep.pin }})
destroy all
{% endfor -%}
quit
.endc
.end
