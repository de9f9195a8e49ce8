* scale of every estimated route inductance and resistance, 0.7 and 1.3 in the crossings
.param route_scale = 1
