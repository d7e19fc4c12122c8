source [file join $root char toml.tcl]

set cases [file join $root tests cases]

# good files
set limits [toml::read [file join $cases char_limits.toml]]
check "corner count" {llength [dict get $limits corner]} 2
check "second corner" {dict get [lindex [dict get $limits corner] 1] name} ss_n40C_0v50
check "negative number" {dict get [lindex [dict get $limits corner] 1] temp} -40
check "top-level string" {dict get $limits kit} sky130
check "boolean" {dict get [lindex [dict get $limits spec] 0] stretch} 1
check "string array" {dict get [lindex [dict get $limits spec] 0] corners} tt_027C_0v50

set config [toml::read [file join $cases char_config.toml]]
check "spice options" {toml::get $config spice options} gmin=1e-18
check "array over several lines" {dict get $config library cells} {zdg_inv_1 zdg_tap_1 zdg_fill_1}
check "braces kept in a string" {dict get $config library verilog} "verilog/{cell}.v"

check "locked limits file" {
    lmap corner [dict get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] {dict get $corner name}
} {tt_027C_0v50 ss_n40C_0v50}

# files and keys that must fail
fails "garbled line" {toml::read [file join $cases char_garbled.toml]} "*char_garbled.toml:4: cannot parse*"
fails "missing key" {toml::get $config spice gmin} "missing key spice.gmin"
fails "missing table" {toml::get $limits spice options} "missing key spice.options"
