source [file join $root gen bands.tcl]

# the drawn leaves
foreach leaf {inv tap fill} {
    check "leaf $leaf keeps its bands" {bands::check [file join $root leaf $leaf.mag]} {}
}

# one grid step past each band edge
set cases [file join $root tests cases]
check "ndiff 5 nm under the lower band" {
    llength [bands::check [file join $cases bands_ndiff_low.mag]]
} 1
check "pdiff 10 nm over the upper band" {
    llength [bands::check [file join $cases bands_pdiff_high.mag]]
} 1
check "poly contact 5 nm under the gate band" {
    llength [bands::check [file join $cases bands_polycont_low.mag]]
} 1

# broken inputs
fails "garbled rect" {bands::check [file join $cases bands_garbled.mag]} "*bad line*"
fails "missing leaf" {bands::check [file join $cases no_such_leaf.mag]} "*no such file*"
