output_mirror bench placeholder
.control
echo "placeholder = 0"
.endc
.end
