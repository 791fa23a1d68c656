* {{ name }}: one MIM capacitor, capm W x L over a met3 bottom plate. Rendered by osslinkcells.primitives.mim.
* Top plate (capm, met4) first, as the kit's model (c0) and signoff's LVS take it.
.subckt {{ name }} top bot
XC1 top bot {{ model }} W={{ w }} L={{ l }} mult=1 m=1
.ends {{ name }}
