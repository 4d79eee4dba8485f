* mirror of the divider, written by scadiv build from {{ source }}; do not edit
* A and B: {{ units }} npn13G2 (Nx = 1) each; R: {{ references }} npn13G2 (Nx = {{ reference_nx }}); {{ dummies }} dummies
* degeneration: {{ segments }} rppd segments in each of A and B and {{ 2 * segments }} in R, {{ "%.1f" | format(segment_ohms) }} ohm each

.subckt mirror IIN CA CB VSS
{% for n in range(references) %}
XQR{{ n }} IIN IIN ER VSS npn13G2 Nx={{ reference_nx }}
{% endfor %}
{% for n in range(units) %}
XQA{{ n }} CA IIN EA VSS npn13G2 Nx=1
{% endfor %}
{% for n in range(units) %}
XQB{{ n }} CB IIN EB VSS npn13G2 Nx=1
{% endfor %}
{% for n in range(dummies) %}
XQD{{ n }} VSS VSS VSS VSS npn13G2 Nx=1
{% endfor %}
{% for group, count in (("A", segments), ("B", segments), ("R", 2 * segments)) %}
{% for n in range(count) %}
XR{{ group }}{{ n }} E{{ group }} VSS VSS rppd w={{ segment_w }}u l={{ segment_l }}u b={{ segment_bends }}
{% endfor %}
{% endfor %}
.ends mirror
