v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 {{ width }} 0 {}
L 4 {{ width }} 0 {{ width }} {{ height }} {}
L 4 {{ width }} {{ height }} 0 {{ height }} {}
L 4 0 {{ height }} 0 0 {}
{% for pin in pins -%}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L {{ 7 if pin.direction == "inout" else 4 }} {{ pin.line | join(" ") }} {}
T {{ '{' }}{{ pin.name }}{{ '}' }} {{ pin.text | join(" ") }} 0.2 0.2 {}
{% endfor -%}
T {@symname} {{ width // 2 }} {{ height // 2 - 10 }} 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} {{ width // 2 }} {{ height // 2 + 12 }} 0 0 0.2 0.2 {hcenter=true vcenter=true}
