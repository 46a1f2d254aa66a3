[[spec]]
name = "ripple"
figure = "psrr.vreg_ripple_mv_top"
max = 1.0
unit = "mV pk-pk"
about = "VREG ripple"
corners = ["tt", "ss"]
reason = "two corners in this case"

[[spec]]
name = "inl_stretch"
figure = "pi.inl_ps"
max = 1.5
stretch = true
unit = "ps"
about = "interpolator INL, stretch"

[[spec]]
name = "untrimmed"
figure = "loop.static_error_untrimmed_ps"
stretch = true
unit = "ps"
about = "static error without trim"
