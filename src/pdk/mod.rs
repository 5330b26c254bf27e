pub mod devices;
pub mod layers;
pub mod rules;
