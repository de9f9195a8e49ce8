* route estimates at their nominal value
.param route_scale = 1
