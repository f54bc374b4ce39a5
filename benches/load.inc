* 40 pF hold capacitor as five cap_cmim plates of 73 um
xload1 out 0 cap_cmim w=73u l=73u
xload2 out 0 cap_cmim w=73u l=73u
xload3 out 0 cap_cmim w=73u l=73u
xload4 out 0 cap_cmim w=73u l=73u
xload5 out 0 cap_cmim w=73u l=73u
