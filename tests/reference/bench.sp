* bench {tag}: {what}
V{tag}_VPWR {tag}_VPWR 0 {vdd}
V{tag}_VPB {tag}_VPB 0 {vdd}
V{tag}_VGND {tag}_VGND 0 0
V{tag}_VNB {tag}_VNB 0 0
{instance}
{drives}
{loads}
{extra}
{measures}
