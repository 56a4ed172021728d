bias_dac bench placeholder
.control
echo "placeholder = 0"
.endc
.end
