# Header switches under the VDD straps, FIXED (FIRM in OpenDB)

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set met4 [$tech findLayer met4]
set vdd [$block findNet VDD]
if {$vdd eq "NULL"} {
  error "no VDD net in the block"
}

# Collect the vertical met4 straps of VDD
set straps {}
foreach swire [$vdd getSWires] {
  foreach box [$swire getWires] {
    if {![$box isVia] && [$box getTechLayer] eq $met4 && [$box getDY] > [$box getDX]} {
      lappend straps [list [$box xMin] [$box xMax]]
    }
  }
}
if {[llength $straps] == 0} {
  error "no VDD strap on met4"
}

# Find the switches, which the netlist instantiates and nothing has placed yet
set switches {}
foreach inst [$block getInsts] {
  if {[string match "kimira__hdr_*" [[$inst getMaster] getName]]} {
    lappend switches $inst
  }
}
if {[llength $switches] == 0} {
  error "no header switch in the block"
}

# True when a cell at x in the row would overlap an instance that is already placed
proc overlaps {block row_box x width} {
  foreach other [$block getInsts] {
    if {![$other isPlaced]} {
      continue
    }
    set box [$other getBBox]
    if {[$box xMax] > $x && [$box xMin] < $x + $width
        && [$box yMax] > [$row_box yMin] && [$box yMin] < [$row_box yMax]} {
      return 1
    }
  }
  return 0
}

# Place each switch in its own row, nearest the middle first, with a strap across it
set rows [$block getRows]
set middle [expr {[llength $rows] / 2}]
set order {}
for {set index 0} {$index < [llength $rows]} {incr index} {
  lappend order [list [expr {abs($index - $middle)}] $index]
}
set order [lsort -integer -index 0 $order]
set centre_x [expr {([[$block getCoreArea] xMin] + [[$block getCoreArea] xMax]) / 2}]
set straps [lsort -command [list apply {{centre a b} {
  expr {abs(([lindex $a 0] + [lindex $a 1]) / 2 - $centre) - abs(([lindex $b 0] + [lindex $b 1]) / 2 - $centre)}
}} $centre_x] $straps]
set used {}
foreach inst $switches {
  set width [[$inst getMaster] getWidth]
  set done 0
  foreach entry $order {
    set index [lindex $entry 1]
    if {[lsearch -exact $used $index] >= 0} {
      continue
    }
    set row [lindex $rows $index]
    set row_box [$row getBBox]
    set site [[$row getSite] getWidth]
    foreach strap $straps {
      lassign $strap strap_left strap_right
      set x [expr {[$row_box xMin] + int(ceil(double($strap_right - $width - [$row_box xMin]) / $site)) * $site}]
      while {$x <= $strap_left && !$done} {
        if {$x >= [$row_box xMin] && $x + $width <= [$row_box xMax]
            && ![overlaps $block $row_box $x $width]} {
          $inst setOrient [$row getOrient]
          $inst setLocation $x [$row_box yMin]
          $inst setPlacementStatus FIRM
          set done 1
        }
        set x [expr {$x + $site}]
      }
      if {$done} {
        break
      }
    }
    if {$done} {
      break
    }
  }
  if {!$done} {
    error "no free place under a VDD strap for [$inst getName]"
  }
  lappend used $index
  set left [lindex [$inst getLocation] 0]
  puts "Placed [$inst getName] FIXED in row [$row getName] at [expr {$left / 1000.0}] um,\
    under the strap at [expr {$strap_left / 1000.0}] um"
}
