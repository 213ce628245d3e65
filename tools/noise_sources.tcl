# Device and source of an ngspice per-source noise vector, shared by the noise report and the FM figures
# The caller defines fail. A name without a source is a per-device sum, {}.

set noise_models {nsg13_lv_nmos nsg13_lv_pmos nsg13_hv_nmos nsg13_hv_pmos qnpn13g2 nr1}

# {device source} from the name with its onoise_ or onoise_total_ prefix taken off
proc noise_source {name rest} {
    global noise_models
    set dot [string last . $rest]
    set device [string range $rest 0 $dot]
    set last [string range $rest [expr {$dot + 1}] end]
    if {[regexp {^(r\w*?)_(thermal|1overf)$} $last -> resistor source]} {
        return [list $device$resistor $source]
    }
    if {[regexp {^r\w*$} $last]} {
        return {}
    }
    foreach model $noise_models {
        if {$last eq $model} {
            return {}
        }
        if {[string match "${model}_*" $last]} {
            return [list $device$model [string range $last [expr {[string length $model] + 1}] end]]
        }
    }
    fail "unknown noise source $name"
}
