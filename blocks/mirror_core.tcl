# mirror_core: the three matched devices of the mirror (architecture 3.1,
# 3.2), drawn with the interdigitated_mirror primitive inside a closed p+
# guard ring tied to VSS.
#   A = M1, the diode: gate = drain = IN
#   B = M2, the output: gate VG2, drain OUT
#   C = MK, the keeper: gate VC, drain VDD
# all with sources on S; each 40 fingers of 10/1 um (W/L = 400 at L = 1 um,
# architecture 3.2). Four rows of 15 units (5 of each device) between dummy
# units; rows 2 and 4 are rows 1 and 3 mirrored, so the three centroids
# coincide in x and in y.

namespace eval ::sautune {}

proc ::sautune::mirror_core_params {} {
    set p D[string repeat ABCCBA 2]ABCD
    set r D[string reverse [string range $p 1 end-1]]D
    return [list 10 1 "$p/$r/$p/$r" \
        -nets {A {g IN d IN} B {g VG2 d OUT} C {g VC d VDD}} \
        -s S -vss VSS -ring 0.5]
}

proc ::sautune::mirror_core {name} {
    return [interdigitated_mirror $name {*}[mirror_core_params]]
}

proc ::sautune::mirror_core_spice {name} {
    return [interdigitated_mirror_spice $name {*}[mirror_core_params]]
}
