# Nodeset table tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches nodeset.tcl]

test nodeset-known {named nets under the prefix, in order of depth, values to 0.1 mV} -body {
    nodeset::lines [nodeset::read_op [file join $here cases nodeset_op.raw]] xdut.xcore.
} -result {{.nodeset v(xdut.xcore.n1p)=0.5772} {.nodeset v(xdut.xcore.x1l.fp)=0.9626} {.nodeset v(xdut.xcore.xbias.rq)=0.0912}}

test nodeset-leave-out {a net named to leave out is left out} -body {
    nodeset::lines [nodeset::read_op [file join $here cases nodeset_op.raw]] xdut.xcore. xdut.xcore.xbias.rq
} -result {{.nodeset v(xdut.xcore.n1p)=0.5772} {.nodeset v(xdut.xcore.x1l.fp)=0.9626}}

test nodeset-device-nodes {device, self-heating, numbered and layout nodes and currents never appear} -body {
    set text [join [nodeset::lines [nodeset::read_op [file join $here cases nodeset_op.raw]] ""] "\n"]
    list [regexp {#|\.dt\)|\.1\)|net_|branch} $text] [regexp {v\(vdd\)=1\.08$} [lindex [split $text "\n"] 0]]
} -result {0 1}

test nodeset-none {a prefix that matches no net fails} -body {
    nodeset::lines [nodeset::read_op [file join $here cases nodeset_op.raw]] xdut.xother.
} -returnCodes error -match glob -result {*no net under*}

test nodeset-garbled {a value that is not a number fails} -body {
    nodeset::read_op [file join $here cases nodeset_garbled.raw]
} -returnCodes error -match glob -result {*not a number*}

test nodeset-short {a raw file short of a value fails} -body {
    nodeset::read_op [file join $here cases nodeset_short.raw]
} -returnCodes error -match glob -result {*8 values for '9' variables*}

test nodeset-missing {a missing raw file fails} -body {
    nodeset::read_op [file join $here cases absent.raw]
} -returnCodes error -match glob -result {*no raw file*}

cleanupTests
