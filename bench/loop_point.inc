* OPERATING POINT OF THE CLOSED LOOP
.control
op
print all
.endc
