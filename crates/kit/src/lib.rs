//! Facts about the SKY130A process kit, in one place.
//!
//! Every other crate asks this one where the kit lives (`Kit::locate`), which
//! GDS layer a shape goes on (`layers`), which rule value the generator draws
//! to (`rules`), which model a device uses (`models`) and which corners exist
//! (`corner`). Nothing else in the workspace names a path under `$PDK_ROOT`.

pub mod corner;
pub mod layers;
pub mod models;
pub mod ngspice;
pub mod rules;

pub use corner::{Corner, Process};

use std::path::{Path, PathBuf};

/// The only kit this project knows.
pub const KIT_NAME: &str = "sky130A";

/// Why no usable kit was found. Its `Display` starts with `nokit:` so that
/// scripts and tests can recognise it.
#[derive(Debug, thiserror::Error)]
pub enum NoKit {
    #[error("nokit: PDK_ROOT is not set; point it at the folder that holds sky130A (for example the one the machine's set-up uses)")]
    Unset,
    #[error("nokit: PDK_ROOT={0} has no sky130A folder; point PDK_ROOT at the folder that holds sky130A")]
    Missing(String),
    #[error("nokit: PDK={0} is not a kit this project knows (only sky130A); unset PDK or set PDK=sky130A")]
    UnknownPdk(String),
    #[error("nokit: {0} is not a SkyWater sky130A kit (its .config/nodeinfo.json says {1}); point PDK_ROOT at a sky130A installation")]
    Unknown(String, String),
    #[error("nokit: the sky130A kit under {0} lacks {1}; reinstall the kit with its libs.tech set-up")]
    Incomplete(String, String),
}

/// A located, recognised SKY130A installation.
#[derive(Debug, Clone)]
pub struct Kit {
    /// `$PDK_ROOT/sky130A`
    pub root: PathBuf,
}

impl Kit {
    /// Find the kit from the environment (`PDK_ROOT`, optionally `PDK`).
    pub fn locate() -> Result<Kit, NoKit> {
        // PDK first: a kit this project does not know is refused wherever
        // PDK_ROOT points
        if let Ok(pdk) = std::env::var("PDK") {
            if !pdk.is_empty() && pdk != KIT_NAME {
                return Err(NoKit::UnknownPdk(pdk));
            }
        }
        let root = std::env::var("PDK_ROOT").map_err(|_| NoKit::Unset)?;
        if root.trim().is_empty() {
            return Err(NoKit::Unset);
        }
        Kit::at(Path::new(&root))
    }

    /// Recognise the kit under a given `PDK_ROOT`.
    pub fn at(pdk_root: &Path) -> Result<Kit, NoKit> {
        let root = pdk_root.join(KIT_NAME);
        let shown = pdk_root.display().to_string();
        if !root.is_dir() {
            return Err(NoKit::Missing(shown));
        }
        // The kit names itself in nodeinfo.json; anything else is unknown.
        let info = root.join(".config/nodeinfo.json");
        let text = std::fs::read_to_string(&info)
            .map_err(|_| NoKit::Incomplete(shown.clone(), ".config/nodeinfo.json".into()))?;
        let v: serde_json::Value = serde_json::from_str(&text)
            .map_err(|_| NoKit::Unknown(shown.clone(), "unreadable JSON".into()))?;
        let node = v.get("node").and_then(|n| n.as_str()).unwrap_or("");
        let foundry = v.get("foundry-name").and_then(|n| n.as_str()).unwrap_or("");
        if node != KIT_NAME || !foundry.contains("SkyWater") {
            return Err(NoKit::Unknown(shown, format!("node={node:?} foundry={foundry:?}")));
        }
        let kit = Kit { root };
        for f in [
            kit.model_lib(),
            kit.klayout_drc_deck(),
            kit.magicrc(),
            kit.netgen_setup(),
        ] {
            if !f.is_file() {
                return Err(NoKit::Incomplete(shown, f.display().to_string()));
            }
        }
        Ok(kit)
    }

    /// The combined model library: it loads several times faster than
    /// libs.tech/ngspice's and is the one used everywhere in this project.
    pub fn model_lib(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }
    pub fn klayout_drc_deck(&self) -> PathBuf {
        self.root.join("libs.tech/klayout/drc/sky130A_mr.drc")
    }
    pub fn magicrc(&self) -> PathBuf {
        self.root.join("libs.tech/magic/sky130A.magicrc")
    }
    pub fn netgen_setup(&self) -> PathBuf {
        self.root.join("libs.tech/netgen/sky130A_setup.tcl")
    }
}

/// The `.spiceinit` written into every ngspice run folder. Without
/// `ngbehavior=hsa` multi-finger devices are binned wrongly and nothing says so
/// (crates/sim's cut library keeps the bins by finger width, as hsa selects
/// them). The run bounds are not set here: `stop after` needs a loaded
/// circuit and is ignored in `.spiceinit`; crates/sim/src/bounds.rs writes
/// it into each deck.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\noption noinit\n";

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_root_is_nokit() {
        let e = Kit::at(Path::new("/nonexistent/pdk")).unwrap_err();
        assert!(e.to_string().starts_with("nokit:"), "{e}");
    }

    #[test]
    fn empty_root_is_nokit() {
        let d = std::env::temp_dir().join(format!("kit-empty-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let e = Kit::at(&d).unwrap_err();
        assert!(matches!(e, NoKit::Missing(..)) && e.to_string().starts_with("nokit:"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn foreign_kit_is_nokit() {
        let d = std::env::temp_dir().join(format!("kit-foreign-{}", std::process::id()));
        std::fs::create_dir_all(d.join("sky130A/.config")).unwrap();
        std::fs::write(
            d.join("sky130A/.config/nodeinfo.json"),
            r#"{"node":"nokit","foundry-name":"nokit"}"#,
        )
        .unwrap();
        let e = Kit::at(&d).unwrap_err();
        assert!(matches!(e, NoKit::Unknown(..)), "{e}");
        assert!(e.to_string().starts_with("nokit:"));
        std::fs::remove_dir_all(&d).ok();
    }
}
