# Kit data without corners

set data {
    kit empty
    wiring {m3_area 1.237e-17 m3_perimeter 4.099e-17}
    corners {}
}
