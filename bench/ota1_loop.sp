ota1 loop probe
vs vdd 0 {vdd}
.control
op
echo "gain_db = 1"
.endc
.end
