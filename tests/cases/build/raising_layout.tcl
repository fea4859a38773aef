# icdot_clkinv_2 layout that stops with a Tcl error

namespace eval icdot::template {
    begin icdot_clkinv_2 4
    rect ndiff 0.165 0.235 1.275 0.655
    error "deliberate error in the layout script"
}
