include = "signoff/khub.limits.toml"

[[spec]]
name = "trim_span_up"
figure = "trim.span_up"
min = 1.21
about = "code 111 over code 011"

[[spec]]
name = "bias_compliance"
figure = "bias_dc.compliance_pct"
max = 1
unit = "%"
about = "bias output error"

[[spec]]
name = "offset_sigma"
figure = "trim.offset_mv"
max = 8
unit = "mV"
samples = 4
corners = ["slow"]
statistic = "sigma"
stretch = true
about = "untrimmed offset, one sigma"
