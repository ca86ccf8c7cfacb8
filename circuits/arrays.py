"""Types out the regular lines of ota.sp: the sixteen tail candidates and the 31 DC units."""

TAIL = ("xtail{k} t{k} NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xswitch{k} TAIL SEL{k} t{k} VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
DC = ("xdcsource{k} u{k} PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52",
      "xdcsink{k} u{k} NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52",
      "xdcswitch{k} md DSEL{k} u{k} VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")


def lines(cards, count):
    return [card.format(k=k) for k in range(count) for card in cards]


if __name__ == "__main__":
    print("* TAIL ARRAY")
    print("\n".join(lines(TAIL, 16)))
    print("\n* DC ARRAY")
    print("\n".join(lines(DC, 31)))
