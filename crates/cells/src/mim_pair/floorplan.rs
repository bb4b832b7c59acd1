//! The drawn mim_pair.

use super::{LayoutFault, MimPair};
use anyhow::{bail, Result};
use layout::Cell;

impl MimPair {
    pub fn layout(&self, fault: Option<LayoutFault>) -> Result<Cell> {
        let _ = fault;
        bail!("mim_pair is not drawn yet")
    }
}
