# Fights and their sweeps

from dataclasses import dataclass

from dimrail.unit_currents import POINTS

from . import HIGH, LOW, WINDOW_NS, StudyError
from .decks import extracted_cell, extracted_size, flat_cell, header, operating_point, sense, transient
from .strength import kit_stack, series, strength


@dataclass(frozen=True)
class Sweep:
    key: str
    kind: str
    direction: str
    write: str
    swept: str
    grid: tuple
    passes_above: bool

    def table(self):
        return f"{self.kind}.{self.direction}"

    def cell(self, value):
        return None


class Dcvsl(Sweep):
    def cell(self, value):
        return extracted_cell(value)

    def deck(self, point, value, seed):
        vdd, vddh = POINTS[point][2:]
        lines = header(f"di_lsup_x1 flip, pull-downs {value:.4g} um", point, seed, ("lv", "hv"))
        lines += [".include cell.spice",
                  f"va a 0 pulse(0 {{vdd}} 1n 50p 50p {WINDOW_NS + 1}n {4 * WINDOW_NS}n)",
                  "xdut a y vdd vddh vss di_lsup_x1", "cload y 0 10f"]
        fall = 1 + 0.05 + WINDOW_NS + 1
        lines += transient(fall + WINDOW_NS + 1, [
            ("x_set", "xdut.x", 1 + WINDOW_NS), ("y_set", "y", 1 + WINDOW_NS),
            ("x_reset", "xdut.x", fall + WINDOW_NS), ("y_reset", "y", fall + WINDOW_NS)])
        lines.insert(-3, f"meas tran delay_rise trig v(a) val={vdd / 2} rise=1 targ v(y) val={vddh / 2} rise=1")
        lines.insert(-3, f"meas tran delay_fall trig v(a) val={vdd / 2} fall=1 targ v(y) val={vddh / 2} fall=1")
        return "\n".join(lines)

    def passes(self, values, point):
        vddh = POINTS[point][3]
        return (values["x_set"] < LOW * vddh and values["y_set"] > HIGH * vddh
                and values["x_reset"] > HIGH * vddh and values["y_reset"] < LOW * vddh)

    def currents_deck(self, point, value):
        lines = header(f"di_lsup_x1 fight currents, pull-downs {value:.4g} um", point, None, ("lv", "hv"))
        body = flat_cell(extracted_cell(value)).splitlines()
        sense(body, "sg13_hv_nmos", "A", "x", "writer")
        sense(body, "sg13_hv_pmos", "xb", "x", "holder")
        lines += body + ["va a 0 {vdd}", "vforce_x x 0 {vddh/2}", "vforce_xb xb 0 0"]
        return "\n".join(lines + operating_point(["vwriter", "vholder"]))

    def model(self, point, value):
        _, length = extracted_size("sg13_hv_nmos", "A", "x")
        writer = strength("sg13_hv_nmos", value, length, point, "VDD", "VDDH")
        holder = strength("sg13_hv_pmos", *extracted_size("sg13_hv_pmos", "xb", "x"), point, "VSS", "VDDH")
        return writer, holder


@dataclass(frozen=True)
class Keeper(Sweep):
    oxide: str = "lv"

    rise = property(lambda self: self.direction == "rise")

    def sizes(self, value):
        """Keeper NMOS and PMOS width and length in um.

        An lv keeper is swept by length and an hv keeper by width at the least hv length. The
        device that does not hold is 0.3/0.5 um in lv and 0.3/0.45 um in hv."""
        if self.oxide == "hv":
            return ((value, 0.45), (0.3, 0.45)) if self.rise else ((0.3, 0.45), (value, 0.45))
        if self.rise:
            return (0.3, value), (0.3, 0.5)
        return (0.3, 0.5), (0.6, value)

    def circuit(self, point, value, seed, title):
        (wn, ln), (wp, lp) = self.sizes(value)
        driver = "sg13g2_nor4_1" if self.rise else "sg13g2_nand4_1"
        lines = header(title, point, seed, ("lv", "hv") if self.oxide == "hv" else ("lv",))
        lines += [".include sg13g2_stdcell.spice",
                  f"xdriver d in in in in vdd vss {driver}",
                  "xpass_n x vdd dt vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xpass_p x vss dt vdd sg13_lv_pmos w=0.75u l=0.13u",
                  "xforward_n xb x vss vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xforward_p xb x vdd vdd sg13_lv_pmos w=0.75u l=0.13u",
                  f"xkeep_n xk xb vss vss sg13_{self.oxide}_nmos w={wn:.6g}u l={ln:.6g}u",
                  f"xkeep_p xk xb vdd vdd sg13_{self.oxide}_pmos w={wp:.6g}u l={lp:.6g}u",
                  "xout_n y xb vss vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xout_p y xb vdd vdd sg13_lv_pmos w=0.75u l=0.13u",
                  "cload y 0 10f"]
        return lines

    def deck(self, point, value, seed):
        label = f"{self.oxide} {'NMOS' if self.rise else 'PMOS'}"
        lines = self.circuit(point, value, seed, f"keeper {self.direction} write, keeper {label} {value:.4g} um")
        start, end = ("{vdd}", "0") if self.rise else ("0", "{vdd}")
        lines += ["vwriter d dt 0", "vholder x xk 0",
                  f"vin in 0 pulse({start} {end} 1n 50p 50p {4 * WINDOW_NS}n {8 * WINDOW_NS}n)"]
        lines += transient(WINDOW_NS + 2, [("x_end", "x", 1 + WINDOW_NS), ("xb_end", "xb", 1 + WINDOW_NS)])
        return "\n".join(lines)

    def passes(self, values, point):
        vdd = POINTS[point][2]
        if self.rise:
            return values["x_end"] > HIGH * vdd and values["xb_end"] < LOW * vdd
        return values["x_end"] < LOW * vdd and values["xb_end"] > HIGH * vdd

    def currents_deck(self, point, value):
        lines = self.circuit(point, value, None, f"keeper {self.direction} fight currents at {value:.4g} um")
        held = "{vdd}" if self.rise else "0"
        lines += ["vwriter d dt 0", "vholder x xk 0", f"vin in 0 {'0' if self.rise else '{vdd}'}",
                  "vforce_x x 0 {vdd/2}", f"vforce_xb xb 0 {held}"]
        return "\n".join(lines + operating_point(["vwriter", "vholder"]))

    def model(self, point, value):
        if self.rise:
            stack = [strength(model, w, l, point, "VSS", "VDD") for model, w, l in kit_stack("rise")]
        else:
            stack = [strength(model, w, l, point, "VDD", "VDD") for model, w, l in kit_stack("fall")]
        gate = (strength("sg13_lv_nmos", 0.5, 0.13, point, "VDD", "VDD")
                + strength("sg13_lv_pmos", 0.75, 0.13, point, "VSS", "VDD"))
        writer = series(*stack, gate)
        (wn, ln), (wp, lp) = self.sizes(value)
        if self.rise:
            holder = strength(f"sg13_{self.oxide}_nmos", wn, ln, point, "VDD", "VDD")
        else:
            holder = strength(f"sg13_{self.oxide}_pmos", wp, lp, point, "VSS", "VDD")
        return writer, holder


class Restorer(Sweep):
    set_write = property(lambda self: self.write == "set")

    def sizes(self, value):
        """Restorer and latch PMOS width in um."""
        return (value, 0.3) if self.set_write else (0.3, value)

    def circuit(self, point, value, seed, title):
        restorer, latch = self.sizes(value)
        lines = header(title, point, seed, ("lv", "hv"))
        lines += ["xinv_n a_n a vss vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xinv_p a_n a vdd vdd sg13_lv_pmos w=0.75u l=0.13u",
                  "xpd xw a vss vss sg13_hv_nmos w=1.9u l=0.45u",
                  "xlat_n z x vss vss sg13_hv_nmos w=0.3u l=0.9u",
                  f"xlat_p zh x vddh vddh sg13_hv_pmos w={latch:.6g}u l=0.45u",
                  f"xrst xh z vddh vddh sg13_hv_pmos w={restorer:.6g}u l=0.9u",
                  "xreset zw a_n vss vss sg13_hv_nmos w=1.9u l=0.45u",
                  "xout_n y z vss vss sg13_hv_nmos w=1u l=0.45u",
                  "xout_p y z vddh vddh sg13_hv_pmos w=1.16u l=0.45u",
                  "cload y 0 10f"]
        if self.set_write:
            lines += ["vwriter x xw 0", "vholder xh x 0", "vzw zw z 0", "vzh zh z 0"]
        else:
            lines += ["vwriter z zw 0", "vholder zh z 0", "vxw x xw 0", "vxh xh x 0"]
        return lines

    def deck(self, point, value, seed):
        lines = self.circuit(point, value, seed, f"restorer half latch {self.write} write at {value:.4g} um")
        fall = 1 + 0.05 + WINDOW_NS + 1
        lines.append(f"va a 0 pulse(0 {{vdd}} 1n 50p 50p {WINDOW_NS + 1}n {4 * WINDOW_NS}n)")
        lines += transient(fall + WINDOW_NS + 1, [
            ("x_set", "x", 1 + WINDOW_NS), ("z_set", "z", 1 + WINDOW_NS),
            ("x_reset", "x", fall + WINDOW_NS), ("z_reset", "z", fall + WINDOW_NS)])
        return "\n".join(lines)

    def passes(self, values, point):
        vddh = POINTS[point][3]
        done = values["x_set"] < LOW * vddh and values["z_set"] > HIGH * vddh
        if self.set_write:
            return done
        if not done:
            raise StudyError("the set write failed, so the reset write cannot be judged")
        return values["z_reset"] < LOW * vddh and values["x_reset"] > HIGH * vddh

    def currents_deck(self, point, value):
        lines = self.circuit(point, value, None, f"restorer {self.write} fight currents at {value:.4g} um")
        if self.set_write:
            lines += ["va a 0 {vdd}", "vforce_x x 0 {vddh/2}", "vforce_z z 0 0"]
        else:
            lines += ["va a 0 0", "vforce_z z 0 {vddh/2}", "vforce_x x 0 0"]
        return "\n".join(lines + operating_point(["vwriter", "vholder"]))

    def model(self, point, value):
        restorer, latch = self.sizes(value)
        writer = strength("sg13_hv_nmos", 1.9, 0.45, point, "VDD", "VDDH")
        if self.set_write:
            holder = strength("sg13_hv_pmos", restorer, 0.9, point, "VSS", "VDDH")
        else:
            holder = strength("sg13_hv_pmos", latch, 0.45, point, "VSS", "VDDH")
        return writer, holder


def grid(start, stop, step):
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 6) for index in range(count + 1))


SWEEPS = [
    Dcvsl("dcvsl_flip", "dcvsl", "fall", "flip", "MN_x and MN_xb width", grid(0.6, 1.9, 0.1), True),
    Keeper("keeper_rise", "keeper", "rise", "rise", "keeper NMOS length at 0.3 um width",
           (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0), True),
    Keeper("keeper_fall", "keeper", "fall", "fall", "keeper PMOS length at 0.6 um width",
           (0.13, 0.15, 0.175, 0.2, 0.225, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6), True),
    Keeper("keeper_rise_hv", "keeper", "rise", "rise", "hv keeper NMOS width at 0.45 um length",
           grid(0.3, 1.5, 0.1), False, "hv"),
    Keeper("keeper_fall_hv", "keeper", "fall", "fall", "hv keeper PMOS width at 0.45 um length",
           grid(0.5, 12.0, 0.5), False, "hv"),
    Restorer("restorer_set", "restorer", "fall", "set", "MP_rst width at 0.9 um length", grid(0.3, 1.2, 0.1), False),
    Restorer("restorer_reset", "latch", "fall", "reset", "MP_lat width at 0.45 um length",
             grid(0.3, 1.0, 0.1), False),
]
