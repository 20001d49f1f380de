.subckt {{ name }} {{ pins | join(" ") }}
{% for element in elements -%}
{{ element.name }} {{ element.nodes | join(" ") }} {{ element.model }}{% for key, value in element.params %} {{ key }}={{ value }}{% endfor %}
{% endfor -%}
.ends {{ name }}
