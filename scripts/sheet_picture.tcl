# Run inside xschem on the loaded sheet: writes it as SVG to $env(PICTURE_SVG) at
# $env(PICTURE_SCALE) pixels a unit of the sheet, so that every sheet has the same text size.
lassign [xschem get bbox] x1 y1 x2 y2
set width [expr {int(ceil($env(PICTURE_SCALE) * ($x2 - $x1))) + 20}]
set height [expr {int(ceil($env(PICTURE_SCALE) * ($y2 - $y1))) + 20}]
xschem print svg $env(PICTURE_SVG) $width $height
xschem exit closewindow force
