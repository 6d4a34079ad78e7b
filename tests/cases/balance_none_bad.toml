netlist = "balance_{cell}.spice"
pair_limit_pct = 3.0
coupling_limit_ff = 0.2
cap_return_limit_ohm = 2.0

[[cell]]
name = "under"
pairs = [["AP", "AN"]]
lo = ["LOP", "LON"]
into = [["BP", "BN"]]
ground = "VSS"

[[cell]]
name = "over"
pairs = [["AP", "AN"]]
lo = ["LOP", "LON"]
into = [["BP", "BN"]]
ground = "VSS"

[[cell]]
name = "absent"
pairs = [["AP", "AN"]]
lo = ["LOP", "LON"]
into = [["BP", "BN"]]
ground = "VSS"

[[cell]]
name = "no_net"
pairs = [["AP", "AN"], ["QEP", "QEN"]]
lo = ["LOP", "LON"]
into = [["BP", "BN"]]
ground = "VSS"

[[cell]]
name = "short_line"
pairs = [["AP", "AN"]]
lo = ["LOP", "LON"]
into = [["BP", "BN"]]
ground = "VSS"

[[cell]]
name = "bad_value"
pairs = [["AP", "AN"]]
lo = ["LOP", "LON"]
into = [["BP", "BN"]]
ground = "VSS"

[[cell]]
name = "unknown_kind"
pairs = [["AP", "AN"]]
lo = ["LOP", "LON"]
into = [["BP", "BN"]]
ground = "VSS"

[[cell]]
name = "plain"
none = "no P/N pair"
pairs = [["AP", "AN"]]
