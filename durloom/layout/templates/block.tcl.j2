# ---- block {{ name }}: {{ about }}
durloom_new_cell {{ name }}
{% for inst in instances %}
getcell {{ inst.cell }} child 0 0 parent {{ "%.3f"|format(inst.x) }}um {{ "%.3f"|format(inst.y) }}um
{% endfor %}
select clear
{% for layer, b in shapes %}
box values {{ b.magic() }}
paint {{ layer }}
{% endfor %}
{% for net, layer, b in labels %}
box values {{ b.magic() }}
label {{ net }} c {{ layer }}
port make
{% endfor %}
