v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist gx_sqrep"
template="name=XSQ1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=EN dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=ENB dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=G dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=S dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=D dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=NB dir=in}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -40 60 -40 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
