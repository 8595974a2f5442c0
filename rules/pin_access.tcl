# DESIGN
read_lef $::env(PIN_ACCESS_TECH_LEF)
read_lef $::env(PIN_ACCESS_SITE_LEF)
foreach lef $::env(PIN_ACCESS_CELL_LEFS) {
    read_lef $lef
}
read_verilog $::env(PIN_ACCESS_NETLIST)
link_design pin_access

# FLOORPLAN
# Two rows, the first N and the second FS; the margins are one row and ten sites.
set orientation $::env(PIN_ACCESS_ORIENTATION)
set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite $::env(PIN_ACCESS_SITE)] ne "NULL"} {
        set site [$lib findSite $::env(PIN_ACCESS_SITE)]
    }
}
if {$site eq "NULL"} {
    error "no site $::env(PIN_ACCESS_SITE) in $::env(PIN_ACCESS_SITE_LEF)"
}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set site_width [expr {double([$site getWidth]) / $dbu}]
set row_height [expr {double([$site getHeight]) / $dbu}]
set instances [lmap name [lsort -dictionary [lmap inst [$block getInsts] {$inst getName}]] {$block findInst $name}]
set row_width 0.0
foreach inst $instances {
    set row_width [expr {$row_width + double([[$inst getMaster] getWidth]) / $dbu}]
}
set core_x [expr {10 * $site_width}]
set core_y $row_height
initialize_floorplan -site $::env(PIN_ACCESS_SITE) \
    -die_area [list 0 0 [expr {$row_width + 2 * $core_x}] [expr {4 * $row_height}]] \
    -core_area [list $core_x $core_y [expr {$row_width + $core_x}] [expr {3 * $row_height}]]
source $::env(PIN_ACCESS_TRACKS)

# PLACEMENT
array set placed {N {R0 0} FS {MX 1} FN {MY 0} S {R180 1}}
lassign $placed($orientation) orient row
set x $core_x
set y [expr {$core_y + $row * $row_height}]
foreach inst $instances {
    place_inst -name [$inst getName] -location [list $x $y] -orientation $orient -status FIRM
    set x [expr {$x + double([[$inst getMaster] getWidth]) / $dbu}]
}

# PIN ACCESS
set_routing_layers -signal $::env(PIN_ACCESS_LAYERS)
if {[catch {pin_access} message]} {
    puts "pa: failed $message"
    exit 1
}

foreach inst $instances {
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] eq "SIGNAL"} {
            puts "pa: pin [[$inst getMaster] getName] [[$iterm getMTerm] getName] [$inst getOrient]"
        }
    }
}
foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin ne "NULL"} {
        puts "pa: point [[$mpin getMaster] getName] [[$mpin getMTerm] getName]"
    }
}
puts "pa: done"
