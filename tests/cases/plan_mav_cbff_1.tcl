# ------------------------------------------------------------------
# plan_mav_cbff_1.tcl   earlier 43-column placement, a plan.tcl case
# ------------------------------------------------------------------
# Columns are 0.48 um apart, counted from the left side. A chain is a
# strip of diffusion: c NET is a contact, g NET W DEVICE a gate of the
# given width in um, i NET a shared node with no contact. A contact
# followed by a height is cut only that far up its diffusion. Contacts
# sit on odd columns and gates on even ones.

set cell    mav_cbff_1
set columns 43

# ---------------------------------------------------------------- n row
set chains(n) {
    1 {c RB  g SB 0.64 M6  c Y  g DB 0.64 M8  c Z  g CLK 0.50 M9a  c VSS
       g CLK 0.50 M9b  c Z  g D 0.64 M7  c X  g RB 0.64 M5  c SB}
    15 {c X  g CBG 0.15 M4  c Y}
    19 {c DB  g D 0.30 MI0N  c VSS  g SB 0.30 M13  i N1  g DB 0.30 M12
        c CBG  g D 0.30 M16  c A 0.30  g D 0.64 M20  i N2  g CLK 0.64 M19
        c QN  g QI 0.30 M23  c A  g RB 0.64 M21  c VSS  g QN 0.30 MI1N
        c QI}
    39 {c VSS  g QN 0.74 MI2N  c Q}
}

# ---------------------------------------------------------------- p row
set chains(p) {
    5 {c SB  g CLK 0.50 M0  c VDD  g CLK 0.50 M1  c RB  g SB 0.42 M3
       c VDD  g RB 0.42 M2  c SB}
    19 {c DB  g D 0.42 MI0P  c VDD}
    23 {c DB  g SB 0.30 M15  c CBG  g RB 0.30 M11  c D}
    31 {c SB  g QI 0.30 M22  c QN  g RB 0.64 M18  c VDD  g QN 0.30 MI1P
        c QI}
    39 {c VDD  g QN 1.12 MI2P  c Q}
}

# ---------------------------------------------------------------- labels
set pins {D CLK Q}
