# Global connection skips dont_touch instances, so we lift the mark while the kit's grid ties the supplies
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept $inst
    $inst setDoNotTouch 0
  }
}

source $::env(PLATFORM_DIR)/pdn.tcl

foreach inst $kept {
  $inst setDoNotTouch 1
}
