# Schematic faults that the domino release test (src/ecdora/domino.py, test (e)) must catch: one
# line of the lab's CDL replaced in a copy. ec_or8_dfd_1's earlier design had the diode's source on
# the footer node NF: FOOT kept the charge an input left on it in precharge and the current mirror
# discharged DYN in the next evaluate with every input low.
[ec_or8_dfd_1]
line = "XMN9 FOOT FOOT VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1"
replacement = "XMN9 FOOT FOOT NF VNB sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1"
