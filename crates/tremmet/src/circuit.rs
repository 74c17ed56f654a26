//! Circuit database: subcircuits of kit devices and instances

/// One element: a kit device or an instance of another subcircuit.
#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    /// Instance name without the SPICE prefix letter.
    pub name: String,
    /// Kit device or subcircuit name.
    pub model: String,
    pub nodes: Vec<String>,
    /// Parameters in SPICE units, written in this order.
    pub params: Vec<(String, f64)>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            elements: Vec::new(),
        }
    }

    pub fn add(&mut self, name: &str, model: &str, nodes: &[&str], params: &[(&str, f64)]) {
        self.elements.push(Element {
            name: name.to_string(),
            model: model.to_string(),
            nodes: nodes.iter().map(|n| n.to_string()).collect(),
            params: params.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
        });
    }

    /// Elements of a model whose node at `index` is `net`.
    pub fn count_on(&self, model: &str, index: usize, net: &str) -> usize {
        self.elements
            .iter()
            .filter(|e| e.model == model && e.nodes.get(index).map(String::as_str) == Some(net))
            .count()
    }
}

#[derive(Clone, Debug, Default)]
pub struct CircuitDb {
    pub subckts: Vec<Subckt>,
}

impl CircuitDb {
    pub fn add(&mut self, subckt: Subckt) {
        assert!(
            self.get(&subckt.name).is_none(),
            "subcircuit {} added twice",
            subckt.name
        );
        self.subckts.push(subckt);
    }

    pub fn get(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name == name)
    }

    /// A subcircuit and every subcircuit it instantiates, leaves first.
    pub fn hierarchy(&self, name: &str) -> Vec<&Subckt> {
        let mut out: Vec<&Subckt> = Vec::new();
        if let Some(top) = self.get(name) {
            for e in &top.elements {
                for sub in self.hierarchy(&e.model) {
                    if !out.iter().any(|s| s.name == sub.name) {
                        out.push(sub);
                    }
                }
            }
            out.push(top);
        }
        out
    }
}
