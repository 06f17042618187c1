# Fix pairs of our cells corner to corner on the double-height rows, after the taps, so that
# the routed block's DRC judges where two of our cells meet diagonally (design review R4).
# Each position comes from the masters' LEF SIZE as read now, so a cell that the sizing
# widens still meets its neighbour at a corner (design review R20).

proc widedrive_read_pairs {path} {
  set pairs {}
  set handle [open $path]
  set number 0
  while {[gets $handle line] >= 0} {
    incr number
    if {[string match "#*" $line] || [string trim $line] eq ""} {
      continue
    }
    set fields [split $line "\t"]
    if {[llength $fields] != 4} {
      error "$path line $number: expected left, right, diagonal and flip"
    }
    lassign $fields left right diagonal flip
    if {$diagonal ni {rise fall} || $flip ni {N FN}} {
      error "$path line $number: diagonal must be rise or fall and flip N or FN"
    }
    lappend pairs [list $left $right $diagonal $flip]
  }
  close $handle
  if {[llength $pairs] == 0} {
    error "$path holds no pair"
  }
  return $pairs
}

proc widedrive_overlaps {box boxes} {
  lassign $box xl yl xh yh
  foreach other $boxes {
    lassign $other oxl oyl oxh oyh
    if {$xl < $oxh && $oxl < $xh && $yl < $oyh && $oyl < $yh} {
      return 1
    }
  }
  return 0
}

set block [ord::get_db_block]

# double-height rows from the bottom
set rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "widedrive_dbl"} {
    lappend rows [list [lindex [$row getOrigin] 1] [lindex [$row getOrigin] 0] [$row getSiteCount] [[$row getSite] getWidth] [[$row getSite] getHeight] [$row getOrient]]
  }
}
if {[llength $rows] < 3} {
  error "the floor plan has [llength $rows] widedrive_dbl rows; the corner pairs need three"
}
set rows [lsort -integer -index 0 $rows]
lassign [lindex $rows 0] row_y row_x site_count site_width row_height

# what is placed already (the taps)
set placed {}
foreach inst [$block getInsts] {
  if {[$inst isPlaced]} {
    set bbox [$inst getBBox]
    lappend placed [list [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]]
  }
}

# orientation of a cell on a row: FN mirrors it about its vertical axis
proc widedrive_orient {row_orient flip} {
  if {$row_orient eq "R0"} {
    return [expr {$flip eq "N" ? "R0" : "MY"}]
  }
  return [expr {$flip eq "N" ? "MX" : "R180"}]
}

set pairs [widedrive_read_pairs $::env(BLOCK_PAIRS)]
set middle_row [expr {[llength $rows] / 2}]
set middle_site [expr {$site_count / 2}]
set pair_index 0
foreach pair $pairs {
  lassign $pair left_name right_name diagonal flip
  set insts {}
  foreach name [list $left_name $right_name] {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
      error "corner pairs: no instance $name in the block"
    }
    set master [$inst getMaster]
    if {[$master getHeight] != $row_height} {
      error "corner pairs: [$master getName] is [$master getHeight] high, a widedrive_dbl row $row_height"
    }
    if {[$master getWidth] % $site_width != 0} {
      error "corner pairs: [$master getName] is not a whole number of sites wide"
    }
    lappend insts $inst
  }
  lassign $insts left right
  set left_width [[$left getMaster] getWidth]
  set right_width [[$right getMaster] getWidth]
  set right_step [expr {$diagonal eq "rise" ? 1 : -1}]

  # nearest free place to the core's middle, each pair on rows of its own
  set found 0
  set start_row [expr {$middle_row + 3 * ($pair_index - [llength $pairs] / 2)}]
  for {set distance 0} {$distance < [llength $rows] && !$found} {incr distance} {
    foreach row_index [list [expr {$start_row + $distance}] [expr {$start_row - $distance}]] {
      set right_row [expr {$row_index + $right_step}]
      if {$found || min($row_index, $right_row) < 0 || max($row_index, $right_row) >= [llength $rows]} {
        continue
      }
      for {set shift 0} {$shift < $site_count && !$found} {incr shift} {
        foreach site [list [expr {$middle_site - $shift}] [expr {$middle_site + $shift}]] {
          set x [expr {$row_x + $site * $site_width}]
          if {$found || $site < 0 || $x + $left_width + $right_width > $row_x + $site_count * $site_width} {
            continue
          }
          lassign [lindex $rows $row_index] left_y
          lassign [lindex $rows $right_row] right_y
          set left_box [list $x $left_y [expr {$x + $left_width}] [expr {$left_y + $row_height}]]
          set right_box [list [expr {$x + $left_width}] $right_y [expr {$x + $left_width + $right_width}] [expr {$right_y + $row_height}]]
          if {[widedrive_overlaps $left_box $placed] || [widedrive_overlaps $right_box $placed]} {
            continue
          }
          foreach inst $insts box [list $left_box $right_box] index [list $row_index $right_row] {
            $inst setOrient [widedrive_orient [lindex $rows $index 5] $flip]
            $inst setLocation [lindex $box 0] [lindex $box 1]
            $inst setPlacementStatus FIRM
            lappend placed $box
            puts "widedrive: [$inst getName] ([[$inst getMaster] getName]) fixed at [lindex $box 0] [lindex $box 1] [$inst getOrient]"
          }
          set found 1
        }
      }
    }
  }
  if {!$found} {
    error "corner pairs: no free place for $left_name and $right_name, [expr {($left_width + $right_width) / $site_width}] sites side by side"
  }
  incr pair_index
}
