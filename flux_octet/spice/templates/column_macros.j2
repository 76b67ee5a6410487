{# shared parts of the z8t_column16 testbenches #}
{% macro timing(cycles) %}
* one clock period covers the slowest corner at each supply; inputs change {{ hold }} after each edge
.param period={vdd < {{ split_v }} ? {{ period_low }} : {{ period_high }}}
.param t0={{ first_edge }}
.param hold={{ hold }}
.param slew={{ slew }}
.param tstop={t0 + {{ cycles }}*period + slew}
vperiod period 0 {period}
vt0 t0 0 {t0}
{%- endmacro %}

{% macro clock(net="clk") %}
v{{ net }} {{ net }} 0 pulse(0 {vdd} {t0 - slew/2} {slew} {slew} {period/2 - slew} {period})
{%- endmacro %}

{# a pwl source at level values[k] (0 or 1) in cycle k and at idle after the last cycle; with
   match, the level is 1 where values[k] equals match #}
{% macro level(value, match) %}{{ value if match is none else (value == match) | int }}{% endmacro %}
{% macro wave(net, values, idle=0, match=none) %}
v{{ net }} {{ net }} 0 pwl(0 {{ '{' }}{{ level(values[0], match) }}*vdd{{ '}' }}
{%- for k in range(1, values | length + 1) %}
 {{ '{' }}t0 + {{ k - 1 }}*period + hold{{ '}' }} {{ '{' }}{{ level(values[k - 1], match) }}*vdd{{ '}' }} {{ '{' }}t0 + {{ k - 1 }}*period + hold + slew{{ '}' }} {{ '{' }}{{ level(values[k], match) if k < values | length else idle }}*vdd{{ '}' }}
{%- endfor %})
{%- endmacro %}

{# inputs of a cycle program: each cycle names its row and the levels of READ, WRITE, SEL, DIN #}
{% macro inputs(program) %}
{% for row in range(16) %}
{{ wave("row" ~ row, program | map(attribute="row") | list, match=row) }}
{% endfor %}
{% for net in ("read", "write", "sel", "din") %}
{{ wave(net, program | map(attribute=net) | list) }}
{% endfor %}
{%- endmacro %}

{# one column on the shared inputs, with its own DOUT and its load #}
{% macro instance(name, dout) %}
{{ name }} {% for row in range(16) %}row{{ row }} {% endfor %}clk reset read write sel din {{ dout }} vdd 0 z8t_column16
c{{ dout }} {{ dout }} 0 {{ dout_load }}
{%- endmacro %}

{# storage of every cell of an instance, Q from stored[row] #}
{% macro cells(name, stored) %}
.ic {% for row in range(stored | length) %}v({{ name }}.xc{{ row }}.q)={{ '{' }}{{ stored[row] }}*vdd{{ '}' }} v({{ name }}.xc{{ row }}.qb)={{ '{' }}{{ 1 - stored[row] }}*vdd{{ '}' }} {% endfor %}

{%- endmacro %}

{# control-section vectors: the supply, half of it, the clock period and the first edge #}
{% macro edges() %}
let supply = v(vdd)[0]
let half = supply / 2
let period = v(period)[0]
let t0 = v(t0)[0]
{%- endmacro %}
