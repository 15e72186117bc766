# Keep the Kimira cells as drawn

set block [ord::get_db_block]

# Find or make the supply nets that the platform's PDN uses
proc supply_net {block name type} {
  set net [$block findNet $name]
  if {$net eq "NULL"} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
  }
  return $net
}
set vdd [supply_net $block VDD POWER]
set vss [supply_net $block VSS GROUND]

# KAPWR stays on the unswitched VDD until the block has its island
set supplies [dict create VPWR $vdd VPB $vdd KAPWR $vdd VGND $vss VNB $vss]

# Leave the flops' clock net to CTS and their output nets to the resizer
set free_pins [dict create kimira__rdfxtp_1 {CLK Q}]

# Join the supply pins first, because global_connect skips an instance that is marked dont_touch
set kept 0
set kept_nets [dict create]
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match "kimira__*" $master]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    set pin [[$iterm getMTerm] getName]
    if {[dict exists $supplies $pin]} {
      $iterm connect [dict get $supplies $pin]
    }
  }

  # Protect the instance and its signal nets from the resizer, which would otherwise swap
  # kimira__mfa_1 for kimira__mfa_2, buffer the carry chain, or buffer and split SAVE
  set_dont_touch [get_cells [$inst getName]]
  set free {}
  if {[dict exists $free_pins $master]} {
    set free [dict get $free_pins $master]
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
      continue
    }
    if {[lsearch -exact $free [[$iterm getMTerm] getName]] < 0} {
      set_dont_touch [get_nets [$net getName]]
      dict set kept_nets [$net getName] 1
    }
  }
  incr kept
}
if {$kept == 0} {
  error "no Kimira instance in the block"
}
foreach name {SAVE save_kept SLEEP} {
  if {![dict exists $kept_nets $name]} {
    error "$name is not kept"
  }
}
puts "Kept $kept Kimira instances and [dict size $kept_nets] signal nets"
