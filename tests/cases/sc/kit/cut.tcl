# Kit data cut short

set data {
    kit cut
    wiring {m3_area 1.237e-17
