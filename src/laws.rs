//! The design laws of the front end and the all-pass, each a plain function of SI values.

use std::f64::consts::PI;

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const CHARGE: f64 = 1.602176634e-19;

pub fn thermal_voltage(temp_c: f64) -> f64 {
    BOLTZMANN * (temp_c + 273.15) / CHARGE
}

/// Charge amplifier output amplitude, dCs Vb / Cf (ASIC paper, section III.1).
pub fn ca_amplitude(dcs: f64, vb: f64, cf: f64) -> f64 {
    dcs * vb / cf
}

/// Noise gain of the charge amplifier, 1 + (Cs + Cgg + Cp) / Cf.
pub fn noise_gain(cs: f64, cgg: f64, cp: f64, cf: f64) -> f64 {
    1.0 + (cs + cgg + cp) / cf
}

/// Feedback factor of a capacitive stage, Cf / (Cf + Cin + Cgg + Cp).
pub fn feedback_factor(cf: f64, cin: f64, cgg: f64, cp: f64) -> f64 {
    cf / (cf + cin + cgg + cp)
}

/// The closed-loop gain of a stage with DC gain a0 and feedback factor beta, as a fraction of
/// its ideal gain.
pub fn loop_gain_factor(a0: f64, beta: f64) -> f64 {
    1.0 / (1.0 + 1.0 / (a0 * beta))
}

/// Input-referred thermal noise density of a differential pair with a mirror load, in V2/Hz:
/// 2 x 4kT x (2/3) / gm1 x (1 + gm3 / gm1).
pub fn pair_thermal_psd(gm_pair: f64, gm_load: f64, temp_c: f64) -> f64 {
    2.0 * 4.0 * BOLTZMANN * (temp_c + 273.15) * (2.0 / 3.0) / gm_pair * (1.0 + gm_load / gm_pair)
}

/// Output noise in V rms over [low, high] of a white density and a 1/f density whose value at
/// 1 Hz is `flicker_1hz`, both at the input, through a flat noise gain.
pub fn output_noise(white_psd: f64, flicker_1hz: f64, noise_gain: f64, low: f64, high: f64) -> f64 {
    (noise_gain * noise_gain * (white_psd * (high - low) + flicker_1hz * (high / low).ln())).sqrt()
}

/// Output noise in V rms of a pair with a mirror load from the drain-current noise of its devices
/// over the band, in A2: each side has `fingers` pair devices and one load device, referred to the
/// input by gm1 and carried through the noise gain.
pub fn pair_output_noise(pair_device: f64, load_device: f64, fingers: f64, gm_pair: f64, noise_gain: f64) -> f64 {
    noise_gain * (2.0 * (fingers * pair_device + load_device)).sqrt() / gm_pair
}

/// Output noise in V rms of a current noise of flat density `current_psd` (A2/Hz) into the input
/// node of an integrator across `cf`, over the band from `low` to `high`: the density over
/// (2 pi f Cf)^2, integrated, is psd / (2 pi Cf)^2 x (1 / low - 1 / high).
pub fn integrated_current_noise(current_psd: f64, cf: f64, low: f64, high: f64) -> f64 {
    (current_psd / (2.0 * PI * cf).powi(2) * (1.0 / low - 1.0 / high)).sqrt()
}

/// Shot noise density 2 q I of a device in weak inversion carrying `current`, in A2/Hz.
pub fn shot_noise(current: f64) -> f64 {
    2.0 * CHARGE * current
}

/// Unity-gain frequency gm / (2 pi C).
pub fn unity_gain(gm: f64, capacitance: f64) -> f64 {
    gm / (2.0 * PI * capacitance)
}

/// DC gain of a two-stage amplifier: gm1 / (gds1 + gds3) x gm6 / (gds6 + gds7 + g_load).
pub fn two_stage_gain(gm1: f64, gds1: f64, gds3: f64, gm6: f64, gds6: f64, gds7: f64, g_load: f64) -> f64 {
    gm1 / (gds1 + gds3) * gm6 / (gds6 + gds7 + g_load)
}

/// Phase margin in degrees of a Miller amplifier with unity-gain frequency `gbw`, output pole
/// `p2` and right-half-plane zero `zero`: 90 - atan(gbw / p2) - atan(gbw / zero).
pub fn miller_phase_margin(gbw: f64, p2: f64, zero: f64) -> f64 {
    90.0 - (gbw / p2).atan().to_degrees() - (gbw / zero).atan().to_degrees()
}

/// Room left across a tail current source: Vsd - Vdsat = vdd - vcm - Vsg(pair) - Vdsat(tail).
pub fn tail_headroom(vdd: f64, vcm: f64, vsg_pair: f64, vdsat_tail: f64) -> f64 {
    vdd - vcm - vsg_pair - vdsat_tail
}

/// Saturation voltage of the gm/ID method, 2 / (gm/ID), never below 4 UT.
pub fn vdsat(gmid: f64, temp_c: f64) -> f64 {
    (2.0 / gmid).max(4.0 * thermal_voltage(temp_c))
}

/// Conductance of the DC element across Cf. A pair senses out against in, and each side's drain
/// current, divided down, leaves or enters in, so the current into in is gm_side x (dI_out / dI_side)
/// x (V(out) - V(in)), gm_side the gm of one pair device at half the element's tail current and
/// dI_out / dI_side the divider's small-signal ratio. In weak inversion that ratio is the current
/// ratio times the diode's slope factor over the divider's, which differ.
pub fn element_conductance(gm_side: f64, output_change: f64, side_change: f64) -> f64 {
    gm_side * output_change / side_change
}

/// Output conductance of a device of conductance `gds` under a cascode of `gm_cascode` and
/// `gds_cascode`: gds gds_cascode / (gm_cascode + gds_cascode + gds).
pub fn cascoded_conductance(gds: f64, gm_cascode: f64, gds_cascode: f64) -> f64 {
    gds * gds_cascode / (gm_cascode + gds_cascode + gds)
}

/// High-pass corner of a conductance g across a feedback capacitor, g / (2 pi Cf).
pub fn highpass_corner(conductance: f64, cf: f64) -> f64 {
    conductance / (2.0 * PI * cf)
}

/// Most units that a capacitor may have so that one missing unit moves the gain out of a window
/// [low, high] from anywhere inside it: n / (n - 1) must exceed high / low.
pub fn max_units_for_window(low: f64, high: f64) -> u32 {
    let mut units = 2;
    while (units + 1) as f64 / units as f64 > high / low {
        units += 1;
    }
    units
}

/// Capacitance of one cap_mim_m3_1 unit of side `side_um` at the typical corner: 2 fF/um2 over
/// the side widened by 0.15 um.
pub fn mim_unit(side_um: f64) -> f64 {
    2e-15 * (side_um + 0.15) * (side_um + 0.15)
}

/// The side of a MIM unit, rounded down to 10 nm, whose capacitance is at most `capacitance`.
pub fn mim_side_for(capacitance: f64) -> f64 {
    ((capacitance / 2e-15).sqrt() - 0.15).mul_add(100.0, 1e-9).floor() / 100.0
}

/// Unity-gain bandwidth a stage of closed-loop gain `gain` needs at the carrier: 20 x gain x f.
pub fn bandwidth_needed(gain: f64, carrier: f64) -> f64 {
    20.0 * gain * carrier
}

/// What is left of a step after `shares` shares of C1 onto C2 + Cp.
pub fn share_residual(c1: f64, c2_cp: f64, shares: u32) -> f64 {
    (c2_cp / (c1 + c2_cp)).powi(shares as i32)
}

/// The least whole k = C1 / (C2 + Cp) whose residual after `shares` shares is at most `residual`.
pub fn share_ratio(residual: f64, shares: u32) -> u32 {
    let mut k = 1;
    // a ratio that meets the residual exactly counts, whatever the rounding
    while (1.0 / (1.0 + k as f64)).powi(shares as i32) > residual * (1.0 + 1e-12) {
        k += 1;
    }
    k
}

/// Least C2 + Cp that holds a droop of at most `droop` per period: 3 I_leak T_hold / droop.
pub fn hold_capacitance(leak: f64, hold: f64, droop: f64) -> f64 {
    3.0 * leak * hold / droop
}

/// Mean supply current that refills one hold capacitor every period, C1 A f.
pub fn recharge_current(c1: f64, amplitude: f64, frequency: f64) -> f64 {
    c1 * amplitude * frequency
}

/// Peak current that the capture path gives while following a sine of amplitude A into C1.
pub fn capture_peak_current(c1: f64, amplitude: f64, frequency: f64) -> f64 {
    c1 * 2.0 * PI * frequency * amplitude
}

/// Resistance of a res_xhigh_po of drawn width and length in um at the sheet resistance `sheet`,
/// as the kit's model has it: a body of (l - 0.0592) / (w - 0.056) squares and two heads of
/// 188.2 / (w - 0.056 + 1.41) ohm, for w of 0.69 um or more.
pub fn xhigh_resistance(w_um: f64, l_um: f64, sheet: f64) -> f64 {
    let (weff, leff) = (w_um - 0.056, l_um - 0.0592);
    sheet * leff / weff + 2.0 * 188.2 / (weff + 1.41)
}

/// The drawn length in um, to 10 nm, of a res_xhigh_po of width w_um that gives `resistance`.
pub fn xhigh_length(w_um: f64, resistance: f64, sheet: f64) -> f64 {
    let weff = w_um - 0.056;
    let body = resistance - 2.0 * 188.2 / (weff + 1.41);
    ((body * weff / sheet + 0.0592) * 100.0).round() / 100.0
}

/// A res_xhigh_po body at another temperature, by the kit's first and second-order coefficients
/// about 25 C (tc1 = -1.47e-3 - 5e-7 x 2000 and tc2 = 2.7e-6 per kelvin).
pub fn xhigh_at(resistance_25c: f64, temp_c: f64) -> f64 {
    let delta = temp_c - 25.0;
    resistance_25c * (1.0 + (-1.47e-3 - 5e-7 * 2000.0) * delta + 2.7e-6 * delta * delta)
}

/// The Vbe difference of one pnp unit against `ratio` units at equal emitter currents, ideally
/// UT ln(ratio). The kit's pnp gives about 1 % more, because its recombination base current
/// lowers the gain of the less dense units.
pub fn ideal_delta_vbe(ratio: f64, temp_c: f64) -> f64 {
    thermal_voltage(temp_c) * ratio.ln()
}

/// The PTAT current of the core, dVbe / R3.
pub fn ptat_current(delta_vbe: f64, r3: f64) -> f64 {
    delta_vbe / r3
}

/// The CTAT current that a pnp's Vbe drives through R1: Vbe / R1.
pub fn ctat_current(vbe: f64, r1: f64) -> f64 {
    vbe / r1
}

/// The bias cell's reference current, the sum of `ctat_units` copies of Vbe / R1 and
/// `ptat_units` copies of dVbe / R3. Both currents are a voltage over res_xhigh_po, so the sum is
/// an effective voltage over one kind of resistor.
pub fn reference_current(vbe: f64, delta_vbe: f64, r1: f64, r3: f64, ctat_units: f64, ptat_units: f64) -> f64 {
    ctat_units * ctat_current(vbe, r1) + ptat_units * ptat_current(delta_vbe, r3)
}

/// R1 / R3 that gives a sum of one CTAT and one PTAT current the same value at a cold and a hot
/// point: R1 / R3 = (Vbe(cold) - Vbe(hot)) / (dVbe(hot) - dVbe(cold)).
pub fn flat_sum_ratio(vbe_cold: f64, vbe_hot: f64, delta_cold: f64, delta_hot: f64) -> f64 {
    (vbe_cold - vbe_hot) / (delta_hot - delta_cold)
}

/// Corner of a first-order RC low-pass, 1 / (2 pi R C).
pub fn filter_corner(resistance: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * capacitance)
}

/// R of a first-order RC low-pass with its corner at `corner` over `capacitance`.
pub fn filter_resistance(corner: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * corner * capacitance)
}

/// Phase lag of the all-pass, 2 atan(2 pi f C1 R2), in degrees (ASIC paper, Fig. 4).
pub fn allpass_phase_deg(frequency: f64, c1: f64, r2: f64) -> f64 {
    2.0 * (2.0 * PI * frequency * c1 * r2).atan().to_degrees()
}

/// R2 that gives `phase_deg` at `frequency` with C1.
pub fn allpass_r2(phase_deg: f64, frequency: f64, c1: f64) -> f64 {
    (phase_deg.to_radians() / 2.0).tan() / (2.0 * PI * frequency * c1)
}

/// The sampled stage's gain error for ca_out lagging drv by `lag` and a reset that opens
/// `opening` after drv's falling crossing, both in radians: Cin samples ca_out at
/// A sin(lag - opening) above its centre instead of at its centre, so the fall to the trough is
/// A (1 + sin(lag - opening)).
pub fn sampled_gain_error(lag: f64, opening: f64) -> f64 {
    (lag - opening).sin()
}

/// The phase lag in radians of a closed loop of bandwidth `closed_loop` at `frequency`.
pub fn closed_loop_lag(frequency: f64, closed_loop: f64) -> f64 {
    (frequency / closed_loop).atan()
}

/// What is left of a sine's amplitude after a first-order lag of time constant `tau`.
pub fn tracking_factor(frequency: f64, tau: f64) -> f64 {
    1.0 / (1.0 + (2.0 * std::f64::consts::PI * frequency * tau).powi(2)).sqrt()
}

/// The time constant of a loop of unity-gain frequency `unity` closed with feedback factor `beta`.
pub fn loop_time_constant(unity: f64, beta: f64) -> f64 {
    1.0 / (2.0 * std::f64::consts::PI * unity * beta)
}

/// The time for a first-order loop of time constant `tau` to settle to `fraction` of a step.
pub fn settling_time(tau: f64, fraction: f64) -> f64 {
    tau * (1.0 / fraction).ln()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, hand: f64, relative: f64) -> bool {
        ((value - hand) / hand).abs() <= relative
    }

    #[test]
    fn charge_amplifier() {
        // 130 fF x 1.65 V / 1 pF = 214.5 mV, the hand figure of the charge amplifier page
        assert!(close(ca_amplitude(130e-15, 1.65, 1e-12), 0.2145, 1e-12));
        // 1 + (0.66 + 0.045 + 0.01) / 1.0 = 1.715
        assert!(close(noise_gain(0.66e-12, 0.045e-12, 0.01e-12, 1e-12), 1.715, 1e-12));
        // 2 x 4kT x 2/3 / 139 uS x (1 + 41.2 / 139) at 27 C: 2.06e-16 V2/Hz, 14.4 nV/rtHz
        assert!(close(pair_thermal_psd(139e-6, 41.2e-6, 27.0), 2.061e-16, 0.002));
        // a flat 1e-16 V2/Hz through a gain of 2 from 1 to 100 kHz: sqrt(4 x 1e-16 x 99e3)
        assert!(close(output_noise(1e-16, 0.0, 2.0, 1e3, 1e5), (4e-16f64 * 99e3).sqrt(), 1e-12));
        // a 1/f density of 1e-12 V2/Hz at 1 Hz: sqrt(1e-12 x ln 100)
        assert!(close(output_noise(0.0, 1e-12, 1.0, 1e3, 1e5), (1e-12 * 100f64.ln()).sqrt(), 1e-12));
        // 4 fingers of 1e-16 A2 and a load of 2e-16 A2 a side: sqrt(2 x 6e-16) / 100 uS x 1.5 = 519.6 uV
        assert!(close(pair_output_noise(1e-16, 2e-16, 4.0, 100e-6, 1.5), 1.5 * (12e-16f64).sqrt() / 100e-6, 1e-12));
        assert!(close(pair_output_noise(1e-16, 2e-16, 4.0, 100e-6, 1.5), 519.6e-6, 1e-4));
    }

    #[test]
    fn loop_gain() {
        // beta = 1 / (1 + 0.53 + 0.045 + 0.01) = 0.631; a0 = 142 gives a loop gain of 89.6
        let beta = feedback_factor(1e-12, 0.53e-12, 0.045e-12, 0.01e-12);
        assert!(close(beta, 0.6309, 1e-3));
        assert!(close(loop_gain_factor(142.0, beta), 1.0 / (1.0 + 1.0 / (142.0 * 0.6309)), 1e-3));
        assert!(loop_gain_factor(142.0, beta) < loop_gain_factor(1420.0, beta));
    }

    #[test]
    fn amplifiers() {
        // 12.57 uS into 1 pF: 2 MHz
        assert!(close(unity_gain(12.566e-6, 1e-12), 2e6, 1e-4));
        // 100 uS / (0.5 + 0.5 uS) x 200 uS / (1 + 1 + 0 uS) = 100 x 100
        assert!(close(two_stage_gain(100e-6, 0.5e-6, 0.5e-6, 200e-6, 1e-6, 1e-6, 0.0), 1e4, 1e-12));
        // a 200 kOhm load halves the second stage here: 2 uS of transistors and 5 uS of load
        assert!(close(two_stage_gain(100e-6, 0.5e-6, 0.5e-6, 200e-6, 1e-6, 1e-6, 5e-6), 100.0 * 200.0 / 7.0, 1e-12));
        // p2 at 2.2 GBW and the zero at 4.4 GBW: 90 - 24.44 - 12.80 = 52.76 degrees
        assert!(close(miller_phase_margin(1e6, 2.2e6, 4.4e6), 52.76, 1e-3));
        // a later output pole leaves more margin
        assert!(miller_phase_margin(1e6, 4.4e6, 4.4e6) > miller_phase_margin(1e6, 2.2e6, 4.4e6));
    }

    #[test]
    fn headroom_and_saturation() {
        // 3.3 - 1.65 - 1.2 - 0.3 = 0.15 V; 3.0 V leaves 0.3 V less
        assert!(close(tail_headroom(3.3, 1.65, 1.2, 0.3), 0.15, 1e-9));
        assert!(close(tail_headroom(3.0, 1.65, 1.2, 0.3), -0.15, 1e-9));
        // 2 / 10 = 0.2 V; deep in weak inversion the floor of 4 UT, 103 mV at 27 C
        assert!(close(vdsat(10.0, 27.0), 0.2, 1e-12));
        assert!(close(vdsat(35.0, 27.0), 4.0 * 0.025852, 1e-3));
    }

    #[test]
    fn element_noise() {
        // four devices of 4 pA: 4 x 2 x 1.602e-19 x 4e-12 = 5.13e-30 A2/Hz, over (2 pi 1 pF)^2 =
        // 3.948e-23 and (1/1k - 1/100k) = 9.9e-4 gives 1.286e-10 V2, 11.34 uV rms
        let psd = 4.0 * shot_noise(4e-12);
        assert!(close(psd, 5.126e-30, 0.001));
        assert!(close(integrated_current_noise(psd, 1e-12, 1e3, 100e3), 11.34e-6, 0.002));
        // twice the capacitance halves it, a band from 10 kHz up leaves about a third of it
        assert!(close(integrated_current_noise(psd, 2e-12, 1e3, 100e3), 5.67e-6, 0.002));
        assert!(integrated_current_noise(psd, 1e-12, 10e3, 100e3) < 0.33 * integrated_current_noise(psd, 1e-12, 1e3, 100e3));
    }

    #[test]
    fn cascode() {
        // 7.5 uS under 160 uS and 4.75 uS: 7.5 x 4.75 / 172.25 = 0.207 uS, 36 times less
        assert!(close(cascoded_conductance(7.5e-6, 160e-6, 4.75e-6), 0.2068e-6, 0.001));
        // a weaker cascode leaves more conductance
        assert!(cascoded_conductance(7.5e-6, 80e-6, 4.75e-6) > cascoded_conductance(7.5e-6, 160e-6, 4.75e-6));
    }

    #[test]
    fn dc_element() {
        // 157 nS with 4 pA out of 20 nA: 157 nS x 2e-4 = 31.4 pS, and across 1 pF 31.4 pS / 6.283 pF = 5.0 Hz
        assert!(close(element_conductance(157e-9, 4e-12, 20e-9), 31.4e-12, 1e-12));
        assert!(close(highpass_corner(31.4e-12, 1e-12), 4.9975, 1e-4));
        // a divider that passes twice the current doubles the corner, a larger Cf lowers it
        assert!(close(element_conductance(157e-9, 8e-12, 20e-9), 2.0 * element_conductance(157e-9, 4e-12, 20e-9), 1e-12));
        assert!(highpass_corner(31.4e-12, 1.1e-12) < highpass_corner(31.4e-12, 1e-12));
    }

    #[test]
    fn units_in_the_gain_window() {
        // 7.2 to 8.8 mV/fF: five units (5/4 = 1.25 > 1.222), not six (6/5 = 1.2)
        assert_eq!(max_units_for_window(7.2, 8.8), 5);
        // a window just wider than 5/4 allows only four
        assert_eq!(max_units_for_window(1.0, 1.2501), 4);
        assert_eq!(max_units_for_window(1.0, 1.2499), 5);
    }

    #[test]
    fn filter() {
        // 18.24 Mohm on 21.82 pF: 1 / (2 pi x 18.24e6 x 21.82e-12) = 399.9 Hz
        assert!(close(filter_corner(18.24e6, 21.82e-12), 399.9, 1e-3));
        assert!(close(filter_resistance(400.0, 21.82e-12), 18.235e6, 1e-3));
        assert!(close(filter_corner(filter_resistance(250.0, 5e-12), 5e-12), 250.0, 1e-12));
    }

    #[test]
    fn mim_units() {
        // 2 fF/um2 x (9.56 + 0.15)^2 = 188.6 fF
        assert!(close(mim_unit(9.56), 188.57e-15, 1e-4));
        // the side for (1 pF - 55.7 fF) / 5 rounds down to 9.56 um
        assert_eq!(mim_side_for((1e-12 - 55.7e-15) / 5.0), 9.56);
        assert!(mim_unit(mim_side_for(150e-15)) <= 150e-15);
        assert!(mim_unit(mim_side_for(150e-15) + 0.01) > 150e-15);
    }

    #[test]
    fn bandwidth() {
        // 20 x 4.85 x 10 kHz = 970 kHz
        assert!(close(bandwidth_needed(4.85, 10e3), 970e3, 1e-12));
    }

    #[test]
    fn charge_sharing() {
        // k = 10: 1/11 of a step per share, 0.826 % after two, the plan's figure of 0.83 %
        assert!(close(share_residual(6e-12, 0.6e-12, 2), 1.0 / 121.0, 1e-12));
        // two shares to 1 %: k = 9 gives exactly 1 % and is the least; just past the limit, 0.99 %, needs 10
        assert_eq!(share_ratio(0.01, 2), 9);
        assert_eq!(share_ratio(0.0099, 2), 10);
        assert_eq!(share_ratio(0.0101, 2), 9);
        // 3 x 10 pA x 100 us / 1 mV = 3 pF
        assert!(close(hold_capacitance(10e-12, 100e-6, 1e-3), 3e-12, 1e-12));
    }

    #[test]
    fn supply_current() {
        // 6 pF x 1.04 V x 10 kHz = 62.4 nA, and 6 pF x 2 pi x 10 kHz x 1.04 V = 0.392 uA; the
        // plan gives these as 62 uA and 0.4 mA, a thousand times too large
        assert!(close(recharge_current(6e-12, 1.04, 10e3), 62.4e-9, 1e-12));
        assert!(close(capture_peak_current(6e-12, 1.04, 10e3), 0.392e-6, 0.001));
    }

    #[test]
    fn bias_reference() {
        // 27 C: UT = 25.865 mV, ln 8 = 2.0794, so 53.78 mV across 100 kOhm is 0.5378 uA
        let delta = ideal_delta_vbe(8.0, 27.0);
        assert!(close(delta, 53.785e-3, 1e-4));
        assert!(close(ptat_current(delta, 100e3), 0.53785e-6, 1e-4));
        // 0.667 V across 900 kOhm is 0.7411 uA
        assert!(close(ctat_current(0.667, 900e3), 0.74111e-6, 1e-4));
        // five CTAT and two PTAT units: 3.7056 + 1.0757 = 4.781 uA
        assert!(close(reference_current(0.667, delta, 900e3, 100e3, 5.0, 2.0), 4.7813e-6, 1e-4));
        // Vbe falls 0.2439 V from -40 to 85 C while UT ln 8 rises 22.40 mV: R1 / R3 = 10.89
        let (cold, hot) = (ideal_delta_vbe(8.0, -40.0), ideal_delta_vbe(8.0, 85.0));
        assert!(close(flat_sum_ratio(0.7938, 0.5499, cold, hot), 10.889, 1e-3));
        // with that ratio the sum is the same at both ends
        let r3 = 100e3;
        let r1 = flat_sum_ratio(0.7938, 0.5499, cold, hot) * r3;
        assert!(close(reference_current(0.7938, cold, r1, r3, 1.0, 1.0), reference_current(0.5499, hot, r1, r3, 1.0, 1.0), 1e-9));
        // 85 C: 1 + (-2.47e-3) x 60 + 2.7e-6 x 3600 = 0.8615; -40 C: 1 + 0.16055 + 0.0114 = 1.1720
        assert!(close(xhigh_at(1e6, 85.0), 0.8615e6, 1e-4));
        assert!(close(xhigh_at(1e6, -40.0), 1.17196e6, 1e-4));
        assert_eq!(xhigh_at(1e6, 25.0), 1e6);
    }

    #[test]
    fn allpass() {
        // 5 pF and 3.18 MOhm: 2 pi x 10 kHz x 15.9 us = 0.999, 2 atan of it = 89.96 degrees
        assert!(close(allpass_phase_deg(10e3, 5e-12, 3.18e6), 89.96, 1e-3));
        // 90 degrees at 10 kHz with 5 pF: R2 = 1 / (2 pi x 10 kHz x 5 pF) = 3.183 MOhm
        assert!(close(allpass_r2(90.0, 10e3, 5e-12), 3.1831e6, 1e-4));
        // the law lags more as f rises
        assert!(allpass_phase_deg(11e3, 5e-12, 3.18e6) > allpass_phase_deg(9e3, 5e-12, 3.18e6));
        // 1 um by 1502.39 um: 2000 x 1502.33 / 0.944 + 2 x 188.2 / 2.354 = 3.18306 MOhm
        assert!(close(xhigh_resistance(1.0, 1502.39, 2000.0), 3.18306e6, 1e-5));
        assert_eq!(xhigh_length(1.0, 3.18306e6, 2000.0), 1502.39);
        // a narrow body would be 6 % off if taken as drawn squares
        assert!(xhigh_resistance(1.0, 1000.0, 2000.0) > 1.05 * 2000.0 * 1000.0);
    }

    #[test]
    fn sampled_stage() {
        // 1 degree of lag is sin(1 degree) = 1.745 % more gain, the plan's 1.7 % per degree
        assert!(close(sampled_gain_error(1f64.to_radians(), 0.0), 0.017452, 1e-4));
        // an opening 80 ns late at 10 kHz is 0.288 degrees, 0.503 % less gain
        let late = 2.0 * std::f64::consts::PI * 10e3 * 80e-9;
        assert!(close(sampled_gain_error(0.0, late), -0.005026, 1e-3));
        // a lag equal to the opening's delay cancels
        assert!(sampled_gain_error(late, late).abs() < 1e-15);
        // 10 kHz through 6.73 MHz lags atan(1.486e-3) = 0.0851 degrees
        assert!(close(closed_loop_lag(10e3, 6.73e6).to_degrees(), 0.08514, 1e-3));
        // 1.387 MHz closed at 0.169: tau = 1 / (2 pi x 0.2344 MHz) = 0.679 us
        let tau = loop_time_constant(1.387e6, 0.169);
        assert!(close(tau, 0.6790e-6, 1e-3));
        // at 10 kHz, 2 pi f tau = 0.04266, leaving 1 / sqrt(1 + 0.00182) = 0.99909
        assert!(close(tracking_factor(10e3, tau), 0.99909, 1e-5));
        // 1 % of a step after ln 100 = 4.605 time constants; 0.115 us at unity gain
        assert!(close(settling_time(loop_time_constant(1.387e6, 1.0), 0.01), 4.605 * 0.11475e-6, 1e-3));
    }
}
