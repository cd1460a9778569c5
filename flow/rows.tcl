proc good_dh_rows {block dh_site} {
  # swante_dh rows whose lower half is an R0 CoreSite row, bottom first, as {y x orient row}.
  # That puts VSS at the bottom, so the double-height cell's VSS rails lie on the outside.
  set core_rows [dict create]
  set dh_rows {}
  foreach row [$block getRows] {
    lassign [$row getOrigin] x y
    if {[[$row getSite] getName] eq $dh_site} {
      lappend dh_rows [list $y $x [$row getOrient] $row]
    } else {
      dict set core_rows $y [$row getOrient]
    }
  }
  set out {}
  foreach r [lsort -integer -index 0 $dh_rows] {
    set y [lindex $r 0]
    if {[dict exists $core_rows $y] && [dict get $core_rows $y] eq "R0"} { lappend out $r }
  }
  return $out
}
