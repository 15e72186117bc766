# KAPWR strips of the retention flops

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set db [ord::get_db]
set vdd [$block findNet VDD]
if {$vdd eq "NULL"} {
  error "no VDD net in the block"
}

# Pin geometry of the flop
proc pin_box {master name layer} {
  foreach mpin [[$master findMTerm $name] getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] eq $layer} {
        return [list [$box yMin] [$box yMax]]
      }
    }
  }
  error "no $layer shape on [$master getName]/$name"
}
set flop [$db findMaster kimira__rdfxtp_1]
if {$flop eq "NULL"} {
  error "kimira__rdfxtp_1 is not in the library"
}
set cell_height [$flop getHeight]
lassign [pin_box $flop KAPWR met2] kapwr_low kapwr_high
lassign [pin_box $flop VPWR met1] vpwr_low vpwr_high
set vpwr_center [expr {($vpwr_low + $vpwr_high) / 2}]

set met2 [$tech findLayer met2]
set met3 [$tech findLayer met3]
set met4 [$tech findLayer met4]
set via2 [$tech findVia M2M3_PR_R]
set via3 [$tech findVia M3M4_PR]

# Extent of a via's shapes on one layer, relative to its origin
proc via_extent {via layer} {
  foreach box [$via getBoxes] {
    if {[[$box getTechLayer] getName] eq $layer} {
      return [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
  error "[$via getName] has no $layer shape"
}
lassign [via_extent $via2 met2] m2_left m2_low m2_right m2_high
lassign [via_extent $via2 met3] v2m3_left v2m3_low v2m3_right v2m3_high
lassign [via_extent $via3 met3] v3m3_left v3m3_low v3m3_right v3m3_high
lassign [via_extent $via3 met4] m4_left m4_low m4_right m4_high
set m3_left [expr {min($v2m3_left, $v3m3_left)}]
set m3_right [expr {max($v2m3_right, $v3m3_right)}]
set m3_low [expr {min($v2m3_low, $v3m3_low)}]
set m3_high [expr {max($v2m3_high, $v3m3_high)}]
set pad_half [expr {max(-$m3_left, $m3_right, -$m4_left, $m4_right)}]
set cut_pitch [expr {[[$tech findLayer via2] getWidth] + [[$tech findLayer via2] getSpacing]}]
set grid [$tech getManufacturingGrid]

# VDD straps on met4
set straps {}
foreach swire [$vdd getSWires] {
  foreach box [$swire getWires] {
    if {![$box isVia] && [$box getTechLayer] eq $met4 && [$box getDY] > [$box getDX]} {
      lappend straps [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
}
if {[llength $straps] == 0} {
  error "no VDD strap on met4"
}

set swire [odb::dbSWire_create $vdd FIXED]
set strips 0
set stacks 0
set extended 0
foreach row [$block getRows] {
  set bbox [$row getBBox]
  set row_y [$bbox yMin]
  if {[$bbox dy] != $cell_height} {
    error "row [$row getName] is [$bbox dy] high, the flop $cell_height"
  }

  # Strip at the height of the flop's KAPWR pin in this row's orientation
  switch [$row getOrient] {
    R0 {
      set low [expr {$row_y + $kapwr_low}]
      set high [expr {$row_y + $kapwr_high}]
      set rail [expr {$row_y + $vpwr_center}]
    }
    MX {
      set low [expr {$row_y + $cell_height - $kapwr_high}]
      set high [expr {$row_y + $cell_height - $kapwr_low}]
      set rail [expr {$row_y + $cell_height - $vpwr_center}]
    }
    default {
      error "row [$row getName] has orientation [$row getOrient]"
    }
  }
  odb::dbSBox_create $swire $met2 [$bbox xMin] $low [$bbox xMax] $high STRIPE
  incr strips
  set center [expr {($low + $high) / (2 * $grid) * $grid}]

  foreach strap $straps {
    lassign $strap strap_left strap_low strap_right strap_high
    if {$strap_right <= [$bbox xMin] || $strap_left >= [$bbox xMax]} {
      continue
    }

    # The platform's straps end on the outermost VDD rails, so the strips of the first and
    # last rows lie just past them. Extend the strap over the via there, and nowhere further.
    set via_low [expr {$center + $m4_low}]
    set via_high [expr {$center + $m4_high}]
    if {$via_high <= $strap_low - $cell_height || $via_low >= $strap_high + $cell_height} {
      continue
    }
    if {$via_low < $strap_low} {
      odb::dbSBox_create $swire $met4 $strap_left $via_low $strap_right $strap_low STRIPE
      incr extended
    } elseif {$via_high > $strap_high} {
      odb::dbSBox_create $swire $met4 $strap_left $strap_high $strap_right $via_high STRIPE
      incr extended
    }

    # Via2 and via3 cuts in one row across the strap
    set cuts [expr {int(($strap_right - $strap_left - 2 * $pad_half) / $cut_pitch) + 1}]
    set first [expr {($strap_left + $strap_right - ($cuts - 1) * $cut_pitch) / (2 * $grid) * $grid}]
    set last [expr {$first + ($cuts - 1) * $cut_pitch}]
    for {set cut 0} {$cut < $cuts} {incr cut} {
      set x [expr {$first + $cut * $cut_pitch}]
      odb::dbSBox_create $swire $via2 $x $center NONE
      odb::dbSBox_create $swire $via3 $x $center NONE
    }

    # Widen the strip under the cuts, because the 0.26 um strip is narrower than via2's met2 enclosure
    odb::dbSBox_create $swire $met2 [expr {$first + $m2_left}] [expr {$center + $m2_low}] \
      [expr {$last + $m2_right}] [expr {$center + $m2_high}] NONE

    # Run the met3 pad into the VPWR rail's via stack, which is closer than the met3 spacing
    set pad_low [expr {min($center + $m3_low, $rail)}]
    set pad_high [expr {max($center + $m3_high, $rail)}]
    odb::dbSBox_create $swire $met3 [expr {$first + $m3_left}] $pad_low \
      [expr {$last + $m3_right}] $pad_high NONE
    incr stacks
  }
}

if {$strips == 0 || $stacks == 0} {
  error "drew $strips KAPWR strips and $stacks via stacks"
}
puts "Drew $strips KAPWR strips on met2 and $stacks via stacks to the VDD straps, $extended of them on strap extensions"
