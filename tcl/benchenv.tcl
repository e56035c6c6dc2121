# ---------------------------------------------------------------------------
# benchenv.tcl  failure and environment helpers of the bench scripts
# ---------------------------------------------------------------------------
# The sourcing script names itself in ::bench, which prefixes its messages.

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}
