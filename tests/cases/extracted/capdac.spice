* capdac, a hand-written stand-in in the format of Magic's extraction, not an extraction
.subckt capdac SUMP SUMN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 BN15 FP FN VSS
X0 SUMP FP sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X1 SUMN BN12 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X2 SUMP BP11 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X3 SUMP BP12 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X4 SUMP BP7 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X6 SUMP BP8 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X7 SUMP BP13 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X9 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X10 SUMN BN15 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X11 SUMN FN sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X12 SUMN BN8 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X13 SUMP BP5 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X14 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X15 SUMP FP sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X16 SUMP FP sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X17 SUMP BP9 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X18 SUMN BN1 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X19 SUMN BN14 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X20 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X21 SUMN BN5 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X22 SUMN BN13 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X23 SUMP BP15 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X24 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X25 SUMN BN7 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X26 SUMP BP14 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X27 SUMN BN6 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X28 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X29 SUMN BN10 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X30 SUMN FN sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X31 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X32 SUMP BP2 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X33 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X34 SUMP BP10 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X35 SUMN BN9 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X36 SUMN FN sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X37 SUMN BN0 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X38 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X39 SUMN BN11 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X40 SUMP BP1 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X41 SUMP BP0 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X42 SUMN FN sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X43 SUMN BN2 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X44 SUMP BP6 sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
X45 SUMP FP sky130_fd_pr__cap_mim_m3_1 l=6.25 w=6.25
Cw0 BN0 BN1 2.2e-16
Cw1 BN0 SUMN 1.521e-15
Cw2 BN0 VSS 3.2e-15
Cw3 BN1 BN2 2.2e-16
Cw4 BN1 SUMN 1.518e-15
Cw5 BN1 VSS 3.21e-15
Cw6 BN10 BN11 2.2e-16
Cw7 BN10 BN9 2.2e-16
Cw8 BN10 SUMN 1.518e-15
Cw9 BN10 VSS 3.21e-15
Cw10 BN11 BN12 2.2e-16
Cw11 BN11 SUMN 1.522e-15
Cw12 BN11 VSS 3.22e-15
Cw13 BN12 BN13 2.2e-16
Cw14 BN12 SUMN 1.52e-15
Cw15 BN12 VSS 3.2e-15
Cw16 BN13 BN14 2.2e-16
Cw17 BN13 SUMN 1.525e-15
Cw18 BN13 VSS 3.21e-15
Cw19 BN14 BN15 2.2e-16
Cw20 BN14 SUMN 1.519e-15
Cw21 BN14 VSS 3.22e-15
Cw22 BN15 SUMN 1.521e-15
Cw23 BN15 SUMP 6.2e-17
Cw24 BN15 VSS 3.2e-15
Cw25 BN2 BN3 2.2e-16
Cw26 BN2 SUMN 1.524e-15
Cw27 BN2 VSS 3.22e-15
Cw28 BN3 BN4 2.2e-16
Cw29 BN3 SUMN 1.519e-15
Cw30 BN3 VSS 3.2e-15
Cw31 BN4 BN5 2.2e-16
Cw32 BN4 SUMN 1.522e-15
Cw33 BN4 VSS 3.21e-15
Cw34 BN5 BN6 2.2e-16
Cw35 BN5 SUMN 1.517e-15
Cw36 BN5 VSS 3.22e-15
Cw37 BN6 BN7 2.2e-16
Cw38 BN6 SUMN 1.52e-15
Cw39 BN6 VSS 3.2e-15
Cw40 BN7 BN8 2.2e-16
Cw41 BN7 SUMN 1.523e-15
Cw42 BN7 VSS 3.21e-15
Cw43 BN8 BN9 2.2e-16
Cw44 BN8 SUMN 1.519e-15
Cw45 BN8 VSS 3.22e-15
Cw46 BN9 SUMN 1.521e-15
Cw47 BN9 VSS 3.2e-15
Cw48 BP0 BP1 2.1e-16
Cw49 BP0 SUMP 1.512e-15
Cw50 BP0 VSS 3.1e-15
Cw51 BP1 BP2 2.1e-16
Cw52 BP1 SUMP 1.508e-15
Cw53 BP1 VSS 3.11e-15
Cw54 BP10 BP11 2.1e-16
Cw55 BP10 BP9 2.1e-16
Cw56 BP10 SUMP 1.51e-15
Cw57 BP10 VSS 3.1e-15
Cw58 BP11 BP12 2.1e-16
Cw59 BP11 SUMP 1.512e-15
Cw60 BP11 VSS 3.11e-15
Cw61 BP12 BP13 2.1e-16
Cw62 BP12 SUMP 1.508e-15
Cw63 BP12 VSS 3.12e-15
Cw64 BP13 BP14 2.1e-16
Cw65 BP13 SUMP 1.516e-15
Cw66 BP13 VSS 3.13e-15
Cw67 BP14 BP15 2.1e-16
Cw68 BP14 SUMP 1.509e-15
Cw69 BP14 VSS 3.14e-15
Cw70 BP15 SUMN 5.8e-17
Cw71 BP15 SUMP 1.511e-15
Cw72 BP15 VSS 3.1e-15
Cw73 BP2 BP3 2.1e-16
Cw74 BP2 SUMP 1.515e-15
Cw75 BP2 VSS 3.12e-15
Cw76 BP3 BP4 2.1e-16
Cw77 BP3 SUMP 1.51e-15
Cw78 BP3 VSS 3.13e-15
Cw79 BP4 BP5 2.1e-16
Cw80 BP4 SUMP 1.506e-15
Cw81 BP4 VSS 3.14e-15
Cw82 BP5 BP6 2.1e-16
Cw83 BP5 SUMP 1.511e-15
Cw84 BP5 VSS 3.1e-15
Cw85 BP6 BP7 2.1e-16
Cw86 BP6 SUMP 1.514e-15
Cw87 BP6 VSS 3.11e-15
Cw88 BP7 BP8 2.1e-16
Cw89 BP7 SUMP 1.509e-15
Cw90 BP7 VSS 3.12e-15
Cw91 BP8 BP9 2.1e-16
Cw92 BP8 SUMP 1.507e-15
Cw93 BP8 VSS 3.13e-15
Cw94 BP9 SUMP 1.513e-15
Cw95 BP9 VSS 3.14e-15
Cw96 FN FP 1.2e-16
Cw97 FN SUMN 4.71e-15
Cw98 FN SUMP 3.1e-17
Cw99 FN VSS 9.9e-15
Cw100 FP SUMN 2.9e-17
Cw101 FP SUMP 4.62e-15
Cw102 FP VSS 9.8e-15
Cw103 SUMN SUMP 8.4e-16
Cw104 SUMN VSS 1.49e-14
Cw105 SUMP VSS 1.43e-14
Cw106 VSS untied_substrate 4.2e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends capdac
