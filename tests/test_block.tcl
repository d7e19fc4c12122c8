source [file join $root block taps.tcl]
source [file join $root block techlef.tcl]

# tap sites
check "taps two spans" {taps::sites 121 60} {0 60 120}
check "taps one span" {taps::sites 61 60} {0 60}
check "taps one site" {taps::sites 1 60} {0}
fails "row one site long" {taps::sites 122 60} "*does not end on a tap*"
fails "row one site short" {taps::sites 120 60} "*does not end on a tap*"
fails "pitch of one" {taps::sites 5 1} "*does not end on a tap*"
fails "pitch not a number" {taps::sites 121 sixty} "*whole number*"
fails "count empty" {taps::sites "" 60} "*whole number*"
fails "count zero" {taps::sites 0 60} "*whole number*"

# cells between taps
check "widest fits" {taps::fits {zdg_inv_1 5 zdg_dfc2_1 59} 60} ""
fails "one site too wide" {taps::fits {zdg_inv_1 5 zdg_dfc2_1 60} 60} "zdg_dfc2_1 is 60 sites wide*59"
fails "too wide first" {taps::fits {zdg_dfc2_1 60 zdg_inv_1 5} 60} "zdg_dfc2_1 is 60*"
fails "no widths" {taps::fits {} 60} "no cell widths*"
fails "width missing" {taps::fits {zdg_inv_1} 60} "no cell widths*"
fails "width garbled" {taps::fits {zdg_inv_1 5.5} 60} "*width of zdg_inv_1*whole number*"

# technology LEF
set tech "VERSION 5.7 ;\nSITE unithd\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n\nEND LIBRARY\n"
set site "VERSION 5.7 ;\nSITE unitzdg\n  CLASS CORE ;\n  SIZE 0.460 BY 2.380 ;\nEND unitzdg\nEND LIBRARY\n"
set joined [add_site $tech $site]
check "site added once" {regexp -all -line {^SITE unitzdg$} $joined} 1
check "kit site kept" {regexp -all -line {^SITE unithd$} $joined} 1
check "site before the end" {expr {[string first "END unitzdg" $joined] < [string first "END LIBRARY" $joined]}} 1
check "one end" {regexp -all {END LIBRARY} $joined} 1
fails "site twice" {add_site $joined $site} "*already has SITE unitzdg*"
fails "no end" {add_site "VERSION 5.7 ;\n" $site} "*no END LIBRARY*"
fails "no site" {add_site $tech "VERSION 5.7 ;\nEND LIBRARY\n"} "*no SITE*"
fails "site not closed" {add_site $tech "SITE unitzdg\n  SIZE 0.46 BY 2.38 ;\nEND unithd\n"} "*no SITE*"
