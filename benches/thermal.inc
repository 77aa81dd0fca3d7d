* the threshold's hbts without self-heating, as netlist/uvlo.sp has them (selft=0): the
* extracted core loses that instance parameter, and its thermal node then turned to nan in
* newton and stopped the start-up transient, so each thermal node is held at ambient here
vthermal1q1 xdut.xa1.xcore.xuvlo_xq1.t 0 dc 0
vthermal1q2 xdut.xa1.xcore.xuvlo_xq2.t 0 dc 0
vthermal2q1 xdut.xa2.xcore.xuvlo_xq1.t 0 dc 0
vthermal2q2 xdut.xa2.xcore.xuvlo_xq2.t 0 dc 0
