* drawn routes, scaled by route_scale
Lroute_in in_coil in {route_scale*51.2p}
Lroute_emit emit emit_route {route_scale * 32p}
Rroute_emit emit_route emit_coil 0.305
Lroute_coll coll_coil coll {route_scale*39p}
Lroute_out out rfout l={route_scale*60p}
