//! Small-signal model of the resistor-feedback stage and of the inverter chain. The
//! stage has closed forms, the node equations of the 5 GHz Optical Front End thesis
//! (section 3.2.4) with the output admittance written correctly. The chain is solved
//! from its node matrices G + sC, so its poles, response and noise hold for any stage
//! count, Miller capacitance and C_F.

use std::f64::consts::PI;
use std::path::Path;

use num_complex::Complex64;
use serde::Deserialize;

use crate::error::{InputError, read_toml};

/// Least damping ratio of any closed-loop pole that the sizer accepts.
pub const MIN_DAMPING: f64 = 0.5;
pub const MAX_STAGES: usize = 9;
pub const BOLTZMANN: f64 = 1.380649e-23;
const KELVIN: f64 = 273.15;

// grid for the bandwidth, peak and noise searches
const POINTS_PER_DECADE: f64 = 200.0;
const SEARCH_DECADES: f64 = 4.0;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StageParams {
    pub gm: f64,
    pub r_d: f64,
    pub r_f: f64,
    pub c_d: f64,
    pub c_l: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ChainStage {
    pub gm: f64,
    pub gds: f64,
    pub c_out: f64,
    #[serde(default)]
    pub c_miller: f64,
    pub noise: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ChainParams {
    pub r_f: f64,
    pub c_f: f64,
    pub c_in: f64,
    pub c_load: f64,
    pub temperature: f64,
    pub band: Vec<f64>,
    #[serde(default)]
    pub stage: Vec<ChainStage>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ModelFile {
    pub stage: Option<StageParams>,
    pub chain: Option<ChainParams>,
}

impl ModelFile {
    pub fn load(path: &Path) -> Result<Self, InputError> {
        let file: ModelFile = read_toml(path)?;
        if file.stage.is_none() && file.chain.is_none() {
            return Err(InputError::new(path, "", "holds neither [stage] nor [chain]"));
        }
        if let Some(stage) = &file.stage {
            stage.check(path)?;
        }
        if let Some(chain) = &file.chain {
            chain.check(path)?;
        }
        Ok(file)
    }
}

fn positive(path: &Path, key: &str, value: f64) -> Result<(), InputError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(InputError::new(path, key, format!("must be a finite number above zero, not {value}")))
    }
}

fn not_negative(path: &Path, key: &str, value: f64) -> Result<(), InputError> {
    if value.is_finite() && value >= 0.0 {
        Ok(())
    } else {
        Err(InputError::new(path, key, format!("must be a finite number of zero or more, not {value}")))
    }
}

impl StageParams {
    fn check(&self, path: &Path) -> Result<(), InputError> {
        positive(path, "stage.gm", self.gm)?;
        positive(path, "stage.r_d", self.r_d)?;
        positive(path, "stage.r_f", self.r_f)?;
        positive(path, "stage.c_d", self.c_d)?;
        positive(path, "stage.c_l", self.c_l)
    }

    /// R_D (g_m R_F - 1)/(1 + g_m R_D), the size of the inverting DC transimpedance.
    pub fn z0(&self) -> f64 {
        self.r_d * (self.gm * self.r_f - 1.0) / (1.0 + self.gm * self.r_d)
    }

    pub fn omega_n(&self) -> f64 {
        ((1.0 + self.gm * self.r_d) / (self.r_f * self.r_d * self.c_d * self.c_l)).sqrt()
    }

    /// 1/(Q omega_n), a time.
    pub fn inverse_q_omega(&self) -> f64 {
        (self.r_d * self.c_l + (self.r_f + self.r_d) * self.c_d) / (1.0 + self.gm * self.r_d)
    }

    pub fn q(&self) -> f64 {
        1.0 / (self.omega_n() * self.inverse_q_omega())
    }

    pub fn r_in(&self) -> f64 {
        (self.r_f + self.r_d) / (1.0 + self.gm * self.r_d)
    }

    /// With the input open, R_F carries no current and the output sees R_D beside 1/g_m.
    pub fn r_out(&self) -> f64 {
        self.r_d / (1.0 + self.gm * self.r_d)
    }

    /// V(out)/V(in) with the input driven by a voltage source.
    pub fn voltage_gain(&self) -> f64 {
        -self.r_d * (self.gm * self.r_f - 1.0) / (self.r_f + self.r_d)
    }

    /// V(out)/I(in) from the two node equations, with I(in) flowing into `in`.
    pub fn z(&self, s: Complex64) -> Complex64 {
        let g_f = 1.0 / self.r_f;
        let output = g_f + 1.0 / self.r_d + s * self.c_l;
        let input = s * self.c_d + g_f;
        -(self.gm - g_f) / (output * input + (self.gm - g_f) * g_f)
    }

    pub fn poles(&self) -> [Complex64; 2] {
        let omega = self.omega_n();
        let half = 1.0 / (2.0 * self.q());
        let root = Complex64::new(half * half - 1.0, 0.0).sqrt();
        [omega * (-half + root), omega * (-half - root)]
    }

    pub fn figures(&self) -> StageFigures {
        let q = self.q();
        let omega = self.omega_n();
        let shape = 1.0 - 1.0 / (2.0 * q * q);
        let bandwidth = omega * (shape + (shape * shape + 1.0).sqrt()).sqrt() / (2.0 * PI);
        let (peak_frequency, peaking_db) = if shape > 0.0 {
            let peak = q / (1.0 - 1.0 / (4.0 * q * q)).sqrt();
            (omega * shape.sqrt() / (2.0 * PI), 20.0 * peak.log10())
        } else {
            (0.0, 0.0)
        };
        let poles = self.poles();
        StageFigures {
            z0: self.z0(),
            z_dc: self.z(Complex64::new(0.0, 0.0)).re,
            omega_n: omega,
            q,
            damping: 1.0 / (2.0 * q),
            r_in: self.r_in(),
            r_out: self.r_out(),
            voltage_gain: self.voltage_gain(),
            bandwidth,
            peak_frequency,
            peaking_db,
            flagged: flagged(&poles),
            poles: poles.to_vec(),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct StageFigures {
    pub z0: f64,
    pub z_dc: f64,
    pub omega_n: f64,
    pub q: f64,
    pub damping: f64,
    pub r_in: f64,
    pub r_out: f64,
    pub voltage_gain: f64,
    pub bandwidth: f64,
    pub peak_frequency: f64,
    pub peaking_db: f64,
    pub poles: Vec<Complex64>,
    pub flagged: bool,
}

/// -Re(p)/|p|: 1 for a real pole in the left half-plane, below zero in the right.
pub fn damping(pole: Complex64) -> f64 {
    -pole.re / pole.norm()
}

/// True when any pole is less damped than the sizer accepts.
pub fn flagged(poles: &[Complex64]) -> bool {
    poles.iter().any(|&p| !(damping(p) >= MIN_DAMPING))
}

impl ChainParams {
    fn check(&self, path: &Path) -> Result<(), InputError> {
        positive(path, "chain.r_f", self.r_f)?;
        not_negative(path, "chain.c_f", self.c_f)?;
        positive(path, "chain.c_in", self.c_in)?;
        not_negative(path, "chain.c_load", self.c_load)?;
        if !(self.temperature.is_finite() && self.temperature > -KELVIN) {
            return Err(InputError::new(path, "chain.temperature", format!("must be a temperature in C above -273.15, not {}", self.temperature)));
        }
        match self.band[..] {
            [low, high] if low.is_finite() && high.is_finite() && low > 0.0 && high > low => {}
            _ => {
                return Err(InputError::new(path, "chain.band", format!("must be [f_low, f_high] in Hz with 0 < f_low < f_high, not {:?}", self.band)));
            }
        }
        let count = self.stage.len();
        if count == 0 || count > MAX_STAGES || count % 2 == 0 {
            return Err(InputError::new(
                path,
                "chain.stage",
                format!("gives {count} stages: the chain must invert, so it needs an odd count from 1 to {MAX_STAGES}"),
            ));
        }
        for (index, stage) in self.stage.iter().enumerate() {
            let key = |name: &str| format!("chain.stage[{index}].{name}");
            positive(path, &key("gm"), stage.gm)?;
            positive(path, &key("gds"), stage.gds)?;
            positive(path, &key("c_out"), stage.c_out)?;
            not_negative(path, &key("c_miller"), stage.c_miller)?;
            not_negative(path, &key("noise"), stage.noise)?;
        }
        Ok(())
    }

    pub fn stage_gains(&self) -> Vec<f64> {
        self.stage.iter().map(|s| s.gm / s.gds).collect()
    }

    pub fn loop_gain(&self) -> f64 {
        self.stage_gains().iter().product()
    }

    /// (1 + A)/(2 pi R_F C_in), the first estimate of the bandwidth.
    pub fn f3db_estimate(&self) -> f64 {
        (1.0 + self.loop_gain()) / (2.0 * PI * self.r_f * self.c_in)
    }

    /// The node matrices G and C, node 0 being `in` and node k the output of stage k.
    pub fn matrices(&self) -> (Matrix, Matrix) {
        let n = self.stage.len() + 1;
        let out = n - 1;
        let mut g = vec![vec![0.0; n]; n];
        let mut c = vec![vec![0.0; n]; n];
        let couple = |m: &mut Matrix, a: usize, b: usize, value: f64| {
            m[a][a] += value;
            m[b][b] += value;
            m[a][b] -= value;
            m[b][a] -= value;
        };
        couple(&mut g, 0, out, 1.0 / self.r_f);
        couple(&mut c, 0, out, self.c_f);
        c[0][0] += self.c_in;
        c[out][out] += self.c_load;
        for (index, stage) in self.stage.iter().enumerate() {
            let node = index + 1;
            g[node][index] += stage.gm;
            g[node][node] += stage.gds;
            c[node][node] += stage.c_out;
            couple(&mut c, index, node, stage.c_miller);
        }
        (g, c)
    }

    fn admittance(&self, s: Complex64) -> Vec<Vec<Complex64>> {
        let (g, c) = self.matrices();
        g.iter()
            .zip(&c)
            .map(|(g_row, c_row)| g_row.iter().zip(c_row).map(|(&g, &c)| Complex64::new(g, 0.0) + s * c).collect())
            .collect()
    }

    /// V(out)/I(in), with I(in) flowing into `in`.
    pub fn z(&self, s: Complex64) -> Result<Complex64, ModelError> {
        let n = self.stage.len() + 1;
        let mut source = vec![Complex64::new(0.0, 0.0); n];
        source[0] = Complex64::new(1.0, 0.0);
        let voltages = solve(self.admittance(s), source).ok_or(ModelError::Singular(s))?;
        Ok(voltages[n - 1])
    }

    /// Bode's return difference 1 + T(s) of the first stage's transconductance, the
    /// determinant of G + sC over the same with that gm set to zero. Every stage lies
    /// in the one loop, so T(s) is the loop gain.
    pub fn return_difference(&self, s: Complex64) -> Result<Complex64, ModelError> {
        let open = ChainParams {
            stage: self.stage.iter().enumerate().map(|(k, stage)| ChainStage { gm: if k == 0 { 0.0 } else { stage.gm }, ..stage.clone() }).collect(),
            ..self.clone()
        };
        let broken = determinant(open.admittance(s));
        if broken.norm() == 0.0 {
            return Err(ModelError::Singular(s));
        }
        Ok(determinant(self.admittance(s)) / broken)
    }

    /// The closed-loop poles, the generalised eigenvalues of G + sC, sorted by magnitude.
    pub fn poles(&self) -> Result<Vec<Complex64>, ModelError> {
        let (g, c) = self.matrices();
        let n = g.len();
        let real = |m: &Matrix| m.iter().map(|row| row.iter().map(|&v| Complex64::new(v, 0.0)).collect()).collect();

        // -C^-1 G, scaled by the geometric mean of the pole magnitudes to keep the
        // characteristic polynomial's coefficients near one
        let mut system = vec![vec![0.0; n]; n];
        for column in 0..n {
            let rhs = (0..n).map(|row| Complex64::new(-g[row][column], 0.0)).collect();
            let solved = solve(real(&c), rhs).ok_or(ModelError::SingularCapacitance)?;
            for row in 0..n {
                system[row][column] = solved[row].re;
            }
        }
        let det_g = determinant(real(&g)).norm();
        let det_c = determinant(real(&c)).norm();
        if !(det_g > 0.0 && det_c > 0.0) {
            return Err(ModelError::SingularCapacitance);
        }
        let scale = (det_g / det_c).powf(1.0 / n as f64);
        for row in system.iter_mut() {
            for value in row.iter_mut() {
                *value /= scale;
            }
        }
        let mut roots = polynomial_roots(&characteristic(&system))?;
        for root in roots.iter_mut() {
            *root *= scale;
        }
        roots.sort_by(|a, b| a.norm().total_cmp(&b.norm()).then(a.im.total_cmp(&b.im)));
        Ok(roots)
    }

    /// The pair of least magnitude, a complex pole always with its conjugate.
    pub fn dominant_pair(poles: &[Complex64]) -> Option<(Complex64, Complex64)> {
        let first = *poles.first()?;
        let second = *poles.get(1)?;
        if first.im == 0.0 && second.im != 0.0 {
            Some((second, *poles.get(2)?))
        } else {
            Some((first, second))
        }
    }

    pub fn figures(&self, frequencies: &[f64]) -> Result<ChainFigures, ModelError> {
        let poles = self.poles()?;
        let z_dc = self.z(Complex64::new(0.0, 0.0))?.re;
        let z = |f: f64| self.z(Complex64::new(0.0, 2.0 * PI * f)).map(|z| z.norm());
        let slowest = poles.first().map(|p| p.norm()).unwrap_or(1.0) / (2.0 * PI);
        let fastest = poles.last().map(|p| p.norm()).unwrap_or(1.0) / (2.0 * PI);
        let response = Response::search(&z, z_dc.abs(), slowest, fastest)?;
        let fit = Self::dominant_pair(&poles).map(|(a, b)| {
            let omega_n = (a * b).re.abs().sqrt();
            Fit { z0: -z_dc, omega_n, q: omega_n / -(a + b).re }
        });
        let damping_ratios: Vec<f64> = poles.iter().map(|&p| damping(p)).collect();
        Ok(ChainFigures {
            stage_gains: self.stage_gains(),
            loop_gain: self.loop_gain(),
            f3db_estimate: self.f3db_estimate(),
            z_dc,
            z0: -z_dc,
            least_damping: damping_ratios.iter().copied().fold(f64::INFINITY, f64::min),
            damping: damping_ratios,
            flagged: flagged(&poles),
            poles,
            bandwidth: response.bandwidth,
            peak_frequency: response.peak_frequency,
            peaking_db: response.peaking_db,
            fit,
            noise: self.noise()?,
            response: frequencies.iter().map(|&f| self.z(Complex64::new(0.0, 2.0 * PI * f)).map(|z| (f, z))).collect::<Result<_, _>>()?,
        })
    }

    /// Input-referred noise in A rms over the band, from R_F and from each stage: each
    /// source's output density over |Z(j omega)|^2, integrated in f as ngspice's
    /// inoise_total is.
    pub fn noise(&self) -> Result<Noise, ModelError> {
        self.noise_with(POINTS_PER_DECADE)
    }

    /// The same integral on a grid of `points_per_decade`, for a quicker estimate.
    pub fn noise_with(&self, points_per_decade: f64) -> Result<Noise, ModelError> {
        let n = self.stage.len() + 1;
        let out = n - 1;
        let four_kt = 4.0 * BOLTZMANN * (self.temperature + KELVIN);
        let (low, high) = (self.band[0], self.band[1]);
        let intervals = 2 * ((high / low).log10() * points_per_decade / 2.0).ceil().max(1.0) as usize;
        let step = (high / low).ln() / intervals as f64;
        let mut sums = vec![0.0; n];
        for point in 0..=intervals {
            let f = low * (step * point as f64).exp();
            // one transposed solve gives the transfer from every node's current to the output
            let y = self.admittance(Complex64::new(0.0, 2.0 * PI * f));
            let transposed: Vec<Vec<Complex64>> = (0..n).map(|row| (0..n).map(|column| y[column][row]).collect()).collect();
            let mut unit = vec![Complex64::new(0.0, 0.0); n];
            unit[out] = Complex64::new(1.0, 0.0);
            let transfer = solve(transposed, unit).ok_or(ModelError::Singular(Complex64::new(0.0, 2.0 * PI * f)))?;
            let gain = transfer[0].norm_sqr();
            let weight = if point == 0 || point == intervals { 1.0 } else if point % 2 == 1 { 4.0 } else { 2.0 };
            let across = weight * f * step / 3.0 / gain;
            sums[0] += across * four_kt / self.r_f * (transfer[0] - transfer[out]).norm_sqr();
            for (index, stage) in self.stage.iter().enumerate() {
                sums[index + 1] += across * four_kt * stage.noise * transfer[index + 1].norm_sqr();
            }
        }
        Ok(Noise {
            band: (low, high),
            total: sums.iter().sum::<f64>().sqrt(),
            r_f: sums[0].sqrt(),
            stages: sums[1..].iter().map(|s| s.sqrt()).collect(),
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    pub z0: f64,
    pub omega_n: f64,
    pub q: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Noise {
    pub band: (f64, f64),
    pub total: f64,
    pub r_f: f64,
    pub stages: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ChainFigures {
    pub stage_gains: Vec<f64>,
    pub loop_gain: f64,
    pub f3db_estimate: f64,
    pub z_dc: f64,
    pub z0: f64,
    pub poles: Vec<Complex64>,
    pub damping: Vec<f64>,
    pub least_damping: f64,
    pub flagged: bool,
    pub bandwidth: f64,
    pub peak_frequency: f64,
    pub peaking_db: f64,
    pub fit: Option<Fit>,
    pub noise: Noise,
    pub response: Vec<(f64, Complex64)>,
}

/// Bandwidth and peak of a magnitude response that starts at `dc`.
#[derive(Debug, Clone, PartialEq)]
pub struct Response {
    pub bandwidth: f64,
    pub peak_frequency: f64,
    pub peaking_db: f64,
}

impl Response {
    /// Walks a log grid from well below the slowest pole to well above the fastest,
    /// then bisects the -3 dB crossing and refines the peak by golden section.
    pub fn search(
        magnitude: &dyn Fn(f64) -> Result<f64, ModelError>,
        dc: f64,
        slowest: f64,
        fastest: f64,
    ) -> Result<Response, ModelError> {
        if !(dc > 0.0 && dc.is_finite()) {
            return Err(ModelError::NoGain);
        }
        let start = slowest / 10f64.powf(SEARCH_DECADES);
        let stop = fastest * 10f64.powf(SEARCH_DECADES);
        let ratio = 10f64.powf(1.0 / POINTS_PER_DECADE);
        let corner = dc / 2f64.sqrt();
        let mut previous = (start, magnitude(start)?);
        let (mut best_f, mut best) = previous;
        let mut f = start;
        let crossing = loop {
            f *= ratio;
            if f > stop {
                return Err(ModelError::NoCrossing(stop));
            }
            let value = magnitude(f)?;
            if value > best {
                (best_f, best) = (f, value);
            }
            if value < corner {
                break (previous.0, f);
            }
            previous = (f, value);
        };

        let (mut low, mut high) = crossing;
        while high / low - 1.0 > 1e-14 {
            let middle = (low * high).sqrt();
            if magnitude(middle)? < corner {
                high = middle;
            } else {
                low = middle;
            }
        }
        let bandwidth = (low * high).sqrt();

        if best <= dc || best_f <= start * ratio {
            return Ok(Response { bandwidth, peak_frequency: 0.0, peaking_db: 0.0 });
        }
        let golden = (5f64.sqrt() - 1.0) / 2.0;
        let (mut a, mut b) = ((best_f / ratio).ln(), (best_f * ratio).ln());
        while b - a > 1e-12 {
            let left = b - golden * (b - a);
            let right = a + golden * (b - a);
            if magnitude(left.exp())? > magnitude(right.exp())? {
                b = right;
            } else {
                a = left;
            }
        }
        let peak_frequency = ((a + b) / 2.0).exp();
        let peak = magnitude(peak_frequency)?.max(best);
        Ok(Response { bandwidth, peak_frequency, peaking_db: 20.0 * (peak / dc).log10() })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum ModelError {
    Singular(Complex64),
    SingularCapacitance,
    NoRoots,
    NoGain,
    NoCrossing(f64),
}

impl std::fmt::Display for ModelError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            ModelError::Singular(s) => write!(f, "the node equations are singular at s = {s}"),
            ModelError::SingularCapacitance => write!(f, "the capacitance or conductance matrix is singular"),
            ModelError::NoRoots => write!(f, "the pole search did not converge"),
            ModelError::NoGain => write!(f, "the DC transimpedance is zero, so no bandwidth can be read"),
            ModelError::NoCrossing(stop) => write!(f, "the response does not fall 3 dB below its DC value by {stop:e} Hz"),
        }
    }
}

impl std::error::Error for ModelError {}

pub type Matrix = Vec<Vec<f64>>;

/// Forward elimination with partial pivoting, carrying `b` along. Gives the sign of the
/// row exchanges, or None when the matrix is singular.
fn eliminate(a: &mut [Vec<Complex64>], b: &mut [Complex64]) -> Option<f64> {
    let n = a.len();
    let mut sign = 1.0;
    for column in 0..n {
        let pivot = (column..n).max_by(|&i, &j| a[i][column].norm().total_cmp(&a[j][column].norm()))?;
        if a[pivot][column].norm() == 0.0 {
            return None;
        }
        if pivot != column {
            a.swap(column, pivot);
            if !b.is_empty() {
                b.swap(column, pivot);
            }
            sign = -sign;
        }
        for row in column + 1..n {
            let factor = a[row][column] / a[column][column];
            for k in column..n {
                let above = a[column][k];
                a[row][k] -= factor * above;
            }
            if !b.is_empty() {
                let above = b[column];
                b[row] -= factor * above;
            }
        }
    }
    Some(sign)
}

/// Gaussian elimination with partial pivoting, None when singular.
pub fn solve(mut a: Vec<Vec<Complex64>>, mut b: Vec<Complex64>) -> Option<Vec<Complex64>> {
    let n = b.len();
    eliminate(&mut a, &mut b)?;
    let mut x = vec![Complex64::new(0.0, 0.0); n];
    for row in (0..n).rev() {
        let known: Complex64 = (row + 1..n).map(|k| a[row][k] * x[k]).sum();
        x[row] = (b[row] - known) / a[row][row];
    }
    Some(x)
}

pub fn determinant(mut a: Vec<Vec<Complex64>>) -> Complex64 {
    match eliminate(&mut a, &mut []) {
        Some(sign) => (0..a.len()).fold(Complex64::new(sign, 0.0), |product, k| product * a[k][k]),
        None => Complex64::new(0.0, 0.0),
    }
}

/// Coefficients of det(lambda I - A), lowest power first and monic, by Faddeev and LeVerrier.
pub fn characteristic(a: &Matrix) -> Vec<f64> {
    let n = a.len();
    let mut coefficients = vec![0.0; n + 1];
    coefficients[n] = 1.0;
    let mut m = vec![vec![0.0; n]; n];
    for k in 1..=n {
        // M_k = A M_(k-1) + c_(n-k+1) I
        let mut next = vec![vec![0.0; n]; n];
        for row in 0..n {
            for column in 0..n {
                next[row][column] = (0..n).map(|i| a[row][i] * m[i][column]).sum();
            }
            next[row][row] += coefficients[n - k + 1];
        }
        m = next;
        let trace: f64 = (0..n).map(|row| (0..n).map(|i| a[row][i] * m[i][row]).sum::<f64>()).sum();
        coefficients[n - k] = -trace / k as f64;
    }
    coefficients
}

/// Every root of a real polynomial (lowest power first), by Aberth and Ehrlich's
/// simultaneous iteration. Conjugate roots come back exactly conjugate.
pub fn polynomial_roots(coefficients: &[f64]) -> Result<Vec<Complex64>, ModelError> {
    let degree = coefficients.len() - 1;
    let lead = coefficients[degree];
    let monic: Vec<f64> = coefficients.iter().map(|c| c / lead).collect();
    let value = |z: Complex64| {
        let mut p = Complex64::new(0.0, 0.0);
        let mut dp = Complex64::new(0.0, 0.0);
        for &c in monic.iter().rev() {
            dp = dp * z + p;
            p = p * z + c;
        }
        (p, dp)
    };

    // starting points on a circle of the roots' mean magnitude, off the real axis
    let radius = monic[0].abs().powf(1.0 / degree as f64).max(f64::MIN_POSITIVE);
    let mut roots: Vec<Complex64> = (0..degree)
        .map(|k| Complex64::from_polar(radius, 2.0 * PI * (k as f64 + 0.25) / degree as f64 + 0.4))
        .collect();
    // a root counts as found once |p(z)| is within the rounding of evaluating p there;
    // a step test alone never ends at a double root, which two equal stages give
    let rounding = |z: Complex64| {
        let magnitude = z.norm();
        let bound: f64 = monic.iter().rev().fold(0.0, |sum, c| sum * magnitude + c.abs());
        8.0 * degree as f64 * f64::EPSILON * bound
    };
    let mut converged = false;
    for _ in 0..500 {
        let mut largest: f64 = 0.0;
        let mut found = true;
        for i in 0..degree {
            let (p, dp) = value(roots[i]);
            if p.norm() <= rounding(roots[i]) {
                continue;
            }
            found = false;
            let newton = p / dp;
            let repulsion: Complex64 = (0..degree).filter(|&j| j != i).map(|j| 1.0 / (roots[i] - roots[j])).sum();
            let step = newton / (1.0 - newton * repulsion);
            roots[i] -= step;
            largest = largest.max(step.norm() / roots[i].norm().max(f64::MIN_POSITIVE));
        }
        if found || largest < 1e-15 {
            converged = true;
            break;
        }
    }
    if !converged || roots.iter().any(|r| !r.re.is_finite() || !r.im.is_finite()) {
        return Err(ModelError::NoRoots);
    }

    // real roots made real, and each complex root paired with its conjugate
    let mut paired = vec![false; degree];
    for i in 0..degree {
        if paired[i] {
            continue;
        }
        if roots[i].im.abs() <= 1e-10 * roots[i].norm() {
            roots[i].im = 0.0;
            paired[i] = true;
            continue;
        }
        let partner = (0..degree)
            .filter(|&j| j != i && !paired[j])
            .min_by(|&a, &b| (roots[a] - roots[i].conj()).norm().total_cmp(&(roots[b] - roots[i].conj()).norm()))
            .ok_or(ModelError::NoRoots)?;
        let mean = (roots[i] + roots[partner].conj()) / 2.0;
        roots[i] = mean;
        roots[partner] = mean.conj();
        paired[i] = true;
        paired[partner] = true;
    }
    Ok(roots)
}

fn number(value: f64) -> String {
    if value.is_finite() { format!("{value:?}") } else { "null".to_string() }
}

fn numbers(values: &[f64]) -> String {
    format!("[{}]", values.iter().map(|&v| number(v)).collect::<Vec<_>>().join(", "))
}

fn pole_list(poles: &[Complex64]) -> String {
    format!("[{}]", poles.iter().map(|p| format!("[{}, {}]", number(p.re), number(p.im))).collect::<Vec<_>>().join(", "))
}

fn response_list(points: &[(f64, Complex64)]) -> String {
    let entries: Vec<String> = points
        .iter()
        .map(|(f, z)| {
            format!(
                "{{\"frequency\": {}, \"magnitude\": {}, \"phase_deg\": {}}}",
                number(*f),
                number(z.norm()),
                number(z.arg().to_degrees())
            )
        })
        .collect();
    format!("[{}]", entries.join(", "))
}

/// Everything that `ocaline-sizer model --json` prints for one parameter file.
pub fn json(path: &Path, stage: Option<(&StageParams, &StageFigures)>, chain: Option<&ChainFigures>, frequencies: &[f64]) -> String {
    let quoted = path.display().to_string().replace('\\', "\\\\").replace('"', "\\\"");
    let mut sections = vec![format!("  \"file\": \"{quoted}\"")];
    if let Some((params, s)) = stage {
        let response: Vec<(f64, Complex64)> = frequencies.iter().map(|&f| (f, params.z(Complex64::new(0.0, 2.0 * PI * f)))).collect();
        let fields = [
            ("z0", number(s.z0)),
            ("z_dc", number(s.z_dc)),
            ("omega_n", number(s.omega_n)),
            ("q", number(s.q)),
            ("damping", number(s.damping)),
            ("r_in", number(s.r_in)),
            ("r_out", number(s.r_out)),
            ("voltage_gain", number(s.voltage_gain)),
            ("bandwidth", number(s.bandwidth)),
            ("peak_frequency", number(s.peak_frequency)),
            ("peaking_db", number(s.peaking_db)),
            ("poles", pole_list(&s.poles)),
            ("flagged", s.flagged.to_string()),
            ("response", response_list(&response)),
        ];
        sections.push(format!("  \"stage\": {}", object(&fields, 4)));
    }
    if let Some(c) = chain {
        let fit = match &c.fit {
            Some(fit) => object(&[("z0", number(fit.z0)), ("omega_n", number(fit.omega_n)), ("q", number(fit.q))], 6),
            None => "null".to_string(),
        };
        let noise = object(
            &[
                ("band", numbers(&[c.noise.band.0, c.noise.band.1])),
                ("total", number(c.noise.total)),
                ("r_f", number(c.noise.r_f)),
                ("stages", numbers(&c.noise.stages)),
            ],
            6,
        );
        let fields = [
            ("stage_gains", numbers(&c.stage_gains)),
            ("loop_gain", number(c.loop_gain)),
            ("f3db_estimate", number(c.f3db_estimate)),
            ("z_dc", number(c.z_dc)),
            ("z0", number(c.z0)),
            ("poles", pole_list(&c.poles)),
            ("damping", numbers(&c.damping)),
            ("least_damping", number(c.least_damping)),
            ("flagged", c.flagged.to_string()),
            ("bandwidth", number(c.bandwidth)),
            ("peak_frequency", number(c.peak_frequency)),
            ("peaking_db", number(c.peaking_db)),
            ("fit", fit),
            ("noise", noise),
            ("response", response_list(&c.response)),
        ];
        sections.push(format!("  \"chain\": {}", object(&fields, 4)));
    }
    format!("{{\n{}\n}}\n", sections.join(",\n"))
}

fn object(fields: &[(&str, String)], indent: usize) -> String {
    let pad = " ".repeat(indent);
    let inner: Vec<String> = fields.iter().map(|(key, value)| format!("{pad}\"{key}\": {value}")).collect();
    format!("{{\n{}\n{}}}", inner.join(",\n"), " ".repeat(indent - 2))
}

/// The same figures as a short report for a designer.
pub fn report(stage: Option<&StageFigures>, chain: Option<&ChainFigures>) -> String {
    let mut lines = Vec::new();
    let pole_text = |p: &Complex64| {
        format!("{:>10.2} {:>+10.2}j MHz  damping {:.3}", p.re / (2.0 * PI * 1e6), p.im / (2.0 * PI * 1e6), damping(*p))
    };
    let verdict = |flag: bool| if flag { format!("flagged: a pole is damped less than {MIN_DAMPING}") } else { "every pole damped enough".to_string() };
    if let Some(s) = stage {
        lines.push("resistor-feedback stage".to_string());
        lines.push(format!("  Z0            {:>12.1} Ohm (inverting)", s.z0));
        lines.push(format!("  f_n           {:>12.2} MHz", s.omega_n / (2.0 * PI * 1e6)));
        lines.push(format!("  Q             {:>12.4}", s.q));
        lines.push(format!("  R_in          {:>12.1} Ohm", s.r_in));
        lines.push(format!("  R_out         {:>12.1} Ohm", s.r_out));
        lines.push(format!("  voltage gain  {:>12.4}", s.voltage_gain));
        lines.push(format!("  bandwidth     {:>12.2} MHz", s.bandwidth / 1e6));
        lines.push(format!("  peaking       {:>12.3} dB", s.peaking_db));
        lines.extend(s.poles.iter().map(|p| format!("  pole {}", pole_text(p))));
        lines.push(format!("  {}", verdict(s.flagged)));
    }
    if let Some(c) = chain {
        lines.push(format!("inverter chain of {} stages", c.stage_gains.len()));
        let gains: Vec<String> = c.stage_gains.iter().map(|g| format!("{g:.3}")).collect();
        lines.push(format!("  stage gains   {}", gains.join(" ")));
        lines.push(format!("  loop gain A   {:>12.3}", c.loop_gain));
        lines.push(format!("  (1+A)/(2 pi R_F C_in) {:.2} MHz", c.f3db_estimate / 1e6));
        lines.push(format!("  Z0            {:>12.1} Ohm", c.z0));
        lines.push(format!("  bandwidth     {:>12.2} MHz", c.bandwidth / 1e6));
        lines.push(format!("  peaking       {:>12.3} dB", c.peaking_db));
        if let Some(fit) = &c.fit {
            lines.push(format!("  fit f_n       {:>12.2} MHz, Q {:.4}", fit.omega_n / (2.0 * PI * 1e6), fit.q));
        }
        lines.extend(c.poles.iter().map(|p| format!("  pole {}", pole_text(p))));
        lines.push(format!("  {}", verdict(c.flagged)));
        lines.push(format!(
            "  input noise   {:>12.2} nA rms over {:e} to {:e} Hz (R_F {:.2} nA)",
            c.noise.total * 1e9,
            c.noise.band.0,
            c.noise.band.1,
            c.noise.r_f * 1e9
        ));
        for (index, value) in c.noise.stages.iter().enumerate() {
            lines.push(format!("    stage {}     {:>12.2} nA", index + 1, value * 1e9));
        }
    }
    for (f, z) in chain.map(|c| c.response.as_slice()).unwrap_or(&[]) {
        lines.push(format!("  |Z| at {:e} Hz: {:.3} Ohm, {:.2} deg", f, z.norm(), z.arg().to_degrees()));
    }
    lines.join("\n") + "\n"
}
