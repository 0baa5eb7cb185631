# the analog-facing nets may be repaired again once the ports are buffered
foreach bterm [[ord::get_db_block] getBTerms] {
  [$bterm getNet] setDoNotTouch 0
}
