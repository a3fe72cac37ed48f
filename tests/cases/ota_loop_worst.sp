phase margins of five configurations, taken as the OTA loop bench takes its worst
v1 a 0 1
r1 a 0 1k

.control
op
MARGINS
MEASUREMENT
.endc
.end
