[[spec]]
name = "edge_margin"
figure = "band.fast_margin_ps"
min = 0
unit = "ps"
at = {temp = [-40, 105]}

[[spec]]
name = "ripple"
figure = "psrr.ripple_mv"
max = 1.0
unit = "mV"
corners = ["tt", "ss"]

[[spec]]
name = "inl"
figure = "pi.inl_ps"
max = 2.5

[[spec]]
name = "inl_stretch"
figure = "pi.inl_ps"
max = 1.5
stretch = true

[[spec]]
name = "printed_only"
figure = "pi.untrimmed_ps"
stretch = true
