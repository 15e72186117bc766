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
set supplies [dict create \
  VPWR [supply_net $block VDD POWER] VPB [supply_net $block VDD POWER] \
  VGND [supply_net $block VSS GROUND] VNB [supply_net $block VSS GROUND]]

# Join the supply pins first, because global_connect skips an instance that is marked dont_touch
set kept 0
foreach inst [$block getInsts] {
  if {![string match "kimira__*" [[$inst getMaster] getName]]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    set pin [[$iterm getMTerm] getName]
    if {[dict exists $supplies $pin]} {
      $iterm connect [dict get $supplies $pin]
    }
  }

  # Protect the instance and its signal nets from the resizer, which would otherwise swap
  # kimira__mfa_1 for kimira__mfa_2 or buffer the carry chain
  set_dont_touch [get_cells [$inst getName]]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
      set_dont_touch [get_nets [$net getName]]
    }
  }
  incr kept
}
if {$kept == 0} {
  error "no Kimira instance in the block"
}
puts "Kept $kept Kimira instances and their signal nets"
