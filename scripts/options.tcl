namespace eval options {}

# Parses -key value pairs against a dict of defaults; an unknown key or a
# missing value is an error.
proc options::parse {arguments defaults} {
    set result $defaults
    if {[llength $arguments] % 2} {
        puts stderr "usage: [file tail $::argv0] ?-key value ...? (keys: [dict keys $defaults])"
        exit 2
    }
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            puts stderr "unknown option $key (keys: [dict keys $defaults])"
            exit 2
        }
        dict set result $name $value
    }
    return $result
}

# A relative path is taken in the run folder when signoff gives one.
proc options::path {name} {
    if {[file pathtype $name] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}
