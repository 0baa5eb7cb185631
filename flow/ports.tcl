# Only the user's pins get port buffers. The pins that face the analog blocks are driven by
# their own gates, since a buffer there draws VDDD at every edge of the line it drives.
set user_ports {CLK RST_N START X WE WADDR WD CODE COUNT DONE BUSY}
foreach bterm [[ord::get_db_block] getBTerms] {
  regsub {\[\d+\]$} [$bterm getName] {} base
  if {$base ni $user_ports} {
    [$bterm getNet] setDoNotTouch 1
  }
}
