# Floorplan of vdta_osc, rows from the bottom of the block up.

from collections import namedtuple

Row = namedtuple("Row", "name kind groups lid", defaults=(None,))
Group = namedtuple("Group", "name members style align", defaults=("strips", None))

# A group entry is an instance name, a pattern (XRR*), "name/k" for one of k equal
# parts of a multi-finger device, or "dummy", which copies its nearest neighbour in
# the group and ties all its terminals to the rail of its well. Group styles:
#   mirror   the first entry is the reference and goes in the middle, with the outputs
#            shared out so that both sides are about as wide
#   pair     every drain faces the middle of the group and every gate column sits on
#            the outer side of its device
#   outside  the gate column lies beyond the source column, away from the drain
#   flipped  drawn mirrored
# A group with align set to a device of a row below moves right until its right edge is
# over that device's. Devices that no row names join the last row of their kind, so a new
# device is drawn before it has a place here.
#
# A row with a lid (gate net, shield net) joins the gates on that net in a poly bar above
# the wells, under a Metal1 strip on the shield net, and the bar leaves at its left end.

# The oscillator multiplies any capacitance from an aggressor (node 2 swing) into a victim
# (node 1) by 28 to 60. Victims keep to the left of the block and aggressors to the right,
# and the router keeps them apart. Patterns are allowed.
AGGRESSORS = ("vo2", "bm", "ta", "tb")
VICTIMS = ("vo1", "fa", "bp", "vcm1", "r1?")
SECOND_VICTIMS = ("fb", "vo4", "g1", "vbf", "vbn", "vbp")

# Wiring on vo2 adds to C2, so it gets the lowest lanes and the shortest tracks.
SHORT = ("vo2",)

ROWS = [
    Row("pmos gm2", "pmos", [
        Group("divider switches", ["XMSWR", "XMSWD"]),
        Group("gm2 cascode x", ["XMPCX"]),
        Group("pt mirror", ["XMPT0", "XMPKX/2", "XMPKX/2", "XMPKP/2", "XMPKP/2"], "mirror"),
        Group("gm2 cascode p", ["XMPCP"], "outside"),
    ]),
    Row("gm2", "nmos", [
        Group("gm2 pair", ["dummy", "XMNA1", "XMNB1", "XMNB2", "XMNA2", "dummy"]),
        Group("gm2 cascode x", ["XMNCX"]),
        Group("nt mirror", ["XMNT0", "XMNT2/2", "XMNT2/2", "XMNTP"], "mirror"),
        Group("itune input", ["XMNCT", "XMSWT", "XMPDT"]),
        Group("gm2 cascode p", ["XMNCP"], "outside", align="XMPCP"),
        Group("gm1 follower m", ["XMFM"], "outside"),
        Group("C2", ["XC2"], "flipped"),
    ]),
    Row("bias", "nmos", [
        Group("gm1 sinks a", ["XMNFP", "XMNSA"]),
        Group("vcm1 sink", ["XMNS1/2", "XMNS1/2"]),
        Group("nb mirror", ["XMNB", "XMNOT", "XMNS0", "XMNPB"], "mirror"),
        Group("gm1 sinks b", ["XMNFM", "XMNSB"]),
    ]),
    Row("buffers", "nmos", [
        Group("gm1 cascode a", ["XMNCA"]),
        Group("gm1 follower p", ["XMFP"]),
        Group("follower 1", ["XMNF1", "XMPDG1"]),
        Group("ota pair", ["XMNOP/2", "XMNON/2", "XMNON/2", "XMNOP/2"]),
        Group("replica", ["XMNF0", "XMPDG"]),
        Group("iref input", ["XMSWI", "XMPDI", "XMINVN"]),
        Group("follower 2", ["XMNF2", "XMNS2", "XMPDG2"]),
        Group("follower 3", ["XMNF3", "XMNS3", "XMPDG3"]),
        Group("gm1 cascode b", ["XMNCB"]),
    ]),
    Row("gm1", "pmos", [
        Group("pull-ups", ["XMPUB", "XMPUO", "XMPUT", "XMINVP"]),
        Group("ota loads", ["XMPOM/2", "XMPOD", "XMPOM/2"]),
        Group("gm1 load a", ["XMPLA", "XMPCA"]),
        Group("gm1 load b", ["XMPLB", "XMPCB"]),
        Group("gm1 pair a", ["dummy", "XMQ1A1", "XMQ2A1", "XMQ2A2", "XMQ1A2", "dummy"], "pair"),
        Group("gm1 tail a", ["XMPTA"]),
        Group("gm1 tail b", ["XMPTB"]),
        Group("gm1 pair b", ["dummy", "XMQ1B1", "XMQ2B1", "XMQ2B2", "XMQ1B2", "dummy"], "pair"),
        Group("pb mirror", ["XMPPB"]),
    ], lid=("bp", "vss")),
    Row("dividers", "passive", [
        Group("R1", ["XR1S*"], "stack"),
        Group("gate resistors", ["XRG*"], "stack"),
        Group("vcm divider", ["XRR*"]),
        Group("cascode divider", ["XRD*"]),
        Group("R2", ["XR2"]),
        Group("R3", ["XR3"]),
    ]),
    Row("large caps", "passive", [
        Group("C1", ["XC1"]),
        Group("vcm1 cap", ["XCD"]),
        Group("nt cap", ["XCNT"]),
        Group("cascode caps", ["XCBP", "XCBN"]),
    ]),
    Row("loop caps", "passive", [
        Group("gate caps", ["XCG1", "XCG2", "XCG3"]),
        Group("ota caps", ["XCC", "XCD0"]),
        Group("vref cap", ["XCR"]),
        Group("vbf cap", ["XCBF"]),
    ]),
]
