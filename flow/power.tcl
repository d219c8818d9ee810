foreach name {POWER_ODB POWER_SDC POWER_SPEF POWER_LIBERTY POWER_VCD POWER_SCOPE} {
    if {![info exists ::env($name)]} {
        puts stderr "power: $name is not set"
        exit 1
    }
}

read_db $::env(POWER_ODB)
read_liberty $::env(POWER_LIBERTY)
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 4
