# Kit data without wiring

set data {
    kit nowiring
    corners {tt {process tt vdd 3.3}}
}
