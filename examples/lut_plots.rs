//! Draws doc/lut_tt_27.png from the tables of `waspik lut`: gm/ID against VGS and fT against
//! gm/ID for both devices at tt and 27 C, VDS = 1.65 V, VSB = 0, at five lengths.
//!
//!     cargo run --release --example lut_plots -- build/lut/sky130A doc/lut_tt_27.png FONT.ttf

use anyhow::{Context, Result};
use plotters::prelude::*;
use plotters::style::{register_font, FontStyle};
use std::path::PathBuf;
use waspik::lut::Table;

const LENGTHS_UM: [f64; 5] = [0.5, 1.0, 2.0, 4.0, 8.0];
const COLOURS: [RGBColor; 5] = [RGBColor(31, 119, 180), RGBColor(255, 127, 14), RGBColor(44, 160, 44), RGBColor(214, 39, 40), RGBColor(148, 103, 189)];

fn main() -> Result<()> {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let [tables, png, font] = arguments.as_slice() else {
        anyhow::bail!("usage: lut_plots TABLE_FOLDER OUT.png FONT.ttf");
    };
    let font: &'static [u8] = Box::leak(std::fs::read(font).with_context(|| format!("no font {font}"))?.into_boxed_slice());
    register_font("sans-serif", FontStyle::Normal, font).map_err(|_| anyhow::anyhow!("the font does not load"))?;

    let root = BitMapBackend::new(png, (800, 600)).into_drawing_area();
    root.fill(&WHITE)?;
    let panels = root.split_evenly((2, 2));
    for (row, device) in ["nfet_g5v0d10v5", "pfet_g5v0d10v5"].iter().enumerate() {
        let table = Table::read(&PathBuf::from(tables).join(device).join("tt_27.npz"))?;
        let curves: Vec<Vec<(f64, f64, f64)>> = LENGTHS_UM
            .iter()
            .map(|l| {
                table
                    .vgs
                    .iter()
                    .map(|&vgs| {
                        let gmid = table.at("gmid", l * 1e-6, vgs, 1.65, 0.0).unwrap();
                        let ft = table.at("ft", l * 1e-6, vgs, 1.65, 0.0).unwrap();
                        (vgs, gmid, ft)
                    })
                    .collect()
            })
            .collect();

        let mut chart = ChartBuilder::on(&panels[2 * row])
            .caption(format!("{device}, tt, 27 C: gm/ID against VGS"), ("sans-serif", 14))
            .margin(12)
            .x_label_area_size(36)
            .y_label_area_size(48)
            .build_cartesian_2d(0.0..3.3, 0.0..40.0)?;
        chart.configure_mesh().light_line_style(WHITE).x_desc("VGS (V)").y_desc("gm/ID (1/V)").label_style(("sans-serif", 11)).draw()?;
        for (index, curve) in curves.iter().enumerate() {
            let colour = COLOURS[index];
            chart
                .draw_series(LineSeries::new(curve.iter().map(|point| (point.0, point.1)), colour.stroke_width(2)))?
                .label(format!("L = {} um", LENGTHS_UM[index]))
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 16, y)], colour.stroke_width(2)));
        }
        chart.configure_series_labels().background_style(WHITE.mix(0.8)).border_style(BLACK).label_font(("sans-serif", 11)).draw()?;

        let mut chart = ChartBuilder::on(&panels[2 * row + 1])
            .caption(format!("{device}, tt, 27 C: fT against gm/ID"), ("sans-serif", 14))
            .margin(12)
            .x_label_area_size(36)
            .y_label_area_size(56)
            .build_cartesian_2d(0.0..40.0, (1e6..3e10).log_scale())?;
        chart
            .configure_mesh()
            .light_line_style(WHITE)
            .x_desc("gm/ID (1/V)")
            .y_desc("fT (Hz)")
            .y_label_formatter(&|value| format!("{value:.0e}"))
            .label_style(("sans-serif", 11))
            .draw()?;
        for (index, curve) in curves.iter().enumerate() {
            // the strong-inversion side of the gm/ID peak, where fT is above 1 MHz
            let points = curve.iter().filter(|point| point.2 > 1e6).map(|point| (point.1, point.2));
            chart.draw_series(LineSeries::new(points, COLOURS[index].stroke_width(2)))?;
        }
    }
    root.present()?;
    Ok(())
}
