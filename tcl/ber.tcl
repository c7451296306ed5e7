# Sensitivity from a bit-error sweep against input level

namespace eval ber {}

# Input level at which the ratio falls through target, interpolated in log ratio
# between the two levels either side. Levels rise; ratios of zero count as below
# any target.
proc ber::crossing {levels ratios target} {
    if {[llength $levels] != [llength $ratios] || [llength $levels] < 2} {
        error "ber: need two or more levels, each with a ratio"
    }
    set previous_level {}
    foreach level $levels ratio $ratios {
        if {$previous_level ne {} && $level <= $previous_level} {
            error "ber: levels must rise, $level follows $previous_level"
        }
        if {$ratio < $target} {
            if {$previous_level eq {}} {
                error "ber: the lowest level is already below $target"
            }
            if {$ratio <= 0} {
                return $level
            }
            set share [expr {(log10($previous_ratio) - log10($target)) / (log10($previous_ratio) - log10($ratio))}]
            return [expr {$previous_level + $share * ($level - $previous_level)}]
        }
        set previous_level $level
        set previous_ratio $ratio
    }
    error "ber: the ratio never falls below $target"
}

# Least level from which every higher level had no errors
proc ber::zero_error {levels errors} {
    if {[llength $levels] != [llength $errors] || [llength $levels] == 0} {
        error "ber: need levels, each with an error count"
    }
    set found {}
    foreach level [lreverse $levels] count [lreverse $errors] {
        if {$count != 0} {
            break
        }
        set found $level
    }
    if {$found eq {}} {
        error "ber: even the highest level had errors"
    }
    return $found
}
